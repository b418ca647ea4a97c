* Derlo clock level shifter, VDD to VDDC
.subckt derlo_ls in out vddc vss

* input stage: sg13_hv inverter on vddc
* Its gates take CLK at full VDD, so it is thick oxide: the nmos sees at most VDD (3.6 V) and
* the pmos, whose source sits at VDDC, at most VDD - VDDC (2.5 V) either way, both within the
* sg13_hv rating. Its only pull-up goes to vddc, so inb never rises above VDDC, even with VDDC
* absent while VDD is up.
* The pmos turns on only once CLK has fallen below about VDDC - |Vtp|, near the end of CLK's fall,
* which delays the falling edge. The nmos is long and narrow so that inb falls late on the rising
* edge as well: it takes about half of that skew out (duty shift 0.02% against 0.03% with a
* 0.5u/0.45u nmos at ss_hot) and keeps inb's fall within 1.5 ns.
Xp1 inb in vddc vddc sg13_hv_pmos w=4u l=0.4u
Xn1 inb in vss  vss  sg13_hv_nmos w=0.3u l=2u

* output stage: sg13_lv inverter of sg13g2_inv_2 size
* Every terminal stays within 0 to VDDC, so thin oxide is safe here. It drives a core-side
* input and about 20 um of wire.
Xp2 out inb vddc vddc sg13_lv_pmos w=2.24u l=0.13u
Xn2 out inb vss  vss  sg13_lv_nmos w=1.48u l=0.13u

* wire loads: 0.1 fF per um, at least 1 fF
* in: 20 um from the CLK pin; inb inside the cell; out 20 um to the cell's edge
Cw_in in vss 2f
Cw_inb inb vss 1f
Cw_out out vss 2f
.ends derlo_ls

* Derlo clock level shifter, VDD to VDDC
.subckt derlo_ls in out vddc vss

* input stage: sg13_hv inverter on vddc
* Its gates take CLK at full VDD, so it is thick oxide: the nmos sees at most VDD (3.6 V), and
* the pmos, whose source sits at VDDC, sees at most VDD - VDDC (2.5 V), or the full VDD while
* VDDC is absent, as every sg13_hv gate of the IP does. Both are within the sg13_hv rating. The
* stage's only pull-up goes to vddc, so inb never rises above VDDC.
* The pmos turns on only once CLK has fallen below about VDDC - |Vtp|, near the end of CLK's
* fall, which delays the falling edge. The nmos is long and narrow so that inb falls late on the
* rising edge as well.
* pmos 4u: with only VDDC of gate drive it lifts inb (about 5 fF) in under 0.6 ns at ss_hot
Xp1 inb in vddc vddc sg13_hv_pmos w=4u l=0.4u
* nmos 0.3u/2u: takes about a third of the skew out (duty shift 0.021% against 0.033% with
* 0.5u/0.45u, ls bench at ss_hot) and still drops inb within 1.5 ns
Xn1 inb in vss  vss  sg13_hv_nmos w=0.3u l=2u

* output stage: sg13_lv inverter of sg13g2_inv_2 size
* Every terminal stays within 0 to VDDC, so thin oxide is safe here. It drives a core-side
* input and about 7 fF of wire, the load of the ls bench.
Xp2 out inb vddc vddc sg13_lv_pmos w=2.24u l=0.13u
Xn2 out inb vss  vss  sg13_lv_nmos w=1.48u l=0.13u

* wire loads: 0.1 fF per um, at least 1 fF
* in: 20 um from the CLK pin; inb inside the cell; out 20 um to the cell's edge
Cw_in in vss 2f
Cw_inb inb vss 1f
Cw_out out vss 2f
.ends derlo_ls

* Derlo bias bank
.subckt derlo_bias ibias en enb ib_opa ib_cmp bias_ok vdd vss
* enable switch between the pin and the gate line ig
* EN low opens it, so the pin no longer sinks the reference. At 4 uA it drops 3 to 11 mV over
* the corners, under 1% of the 1.1 to 1.3 V on ig.
Xsw ibias en ig vss sg13_hv_nmos w=2u l=0.45u
* input composite diode, two units (4 uA, gate line near 1 V)
* Each unit is a long bottom device in triode under a saturated top device on one gate: it acts
* as a cascode without a cascode bias branch, so the bank draws 4 uA in and 2 + 2 uA out.
Xia1 ig ig ma1 vss sg13_hv_nmos w=1u l=1u
Xib1 ma1 ig vss vss sg13_hv_nmos w=1u l=8u
Xia2 ig ig ma2 vss sg13_hv_nmos w=1u l=1u
Xib2 ma2 ig vss vss sg13_hv_nmos w=1u l=8u
* output sinks: one unit each (2 uA), top 1/1 saturates at about 0.3 V out
Xoa1 ib_opa ig mo1 vss sg13_hv_nmos w=1u l=1u
Xob1 mo1 ig vss vss sg13_hv_nmos w=1u l=8u
Xoa2 ib_cmp ig mo2 vss sg13_hv_nmos w=1u l=1u
Xob2 mo2 ig vss vss sg13_hv_nmos w=1u l=8u
* enable clamp: EN low pulls the gate line to vss
Xcl ig enb vss vss sg13_hv_nmos w=0.5u l=0.45u
* bias_ok: a copy of IBIAS against a pull-up stack
* The half-width copy sinks from k against long PMOS pull-ups gated by ig (0.12 to 0.69 uA
* while IBIAS flows). With no IBIAS the input diode pulls ig to vss, the copy is off and the
* pull-up holds k high, so bias_ok stays low. The IBIAS level where it trips is not measured.
Xka k ig mk vss sg13_hv_nmos w=0.5u l=2u
Xkb mk ig vss vss sg13_hv_nmos w=0.5u l=10u
Xke kp1 enb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
Xku1 kp2 ig kp1 vdd sg13_hv_pmos w=0.3u l=10u
Xku2 kp3 ig kp2 vdd sg13_hv_pmos w=0.3u l=10u
Xku3 k ig kp3 vdd sg13_hv_pmos w=0.3u l=10u
* EN low holds k at vdd (no floating node, bias_ok low)
Xkc k en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
* output inverter
Xbn bias_ok k vss vss sg13_hv_nmos w=0.5u l=0.45u
Xbp bias_ok k vdd vdd sg13_hv_pmos w=1u l=0.4u

* wire loads: 0.1 fF per um, at least 1 fF
* outputs: ib_opa 150 um to the op-amp, ib_cmp 100 um to the comparator, bias_ok 50 um to ctl
Cw_ib_opa ib_opa vss 15f
Cw_ib_cmp ib_cmp vss 10f
Cw_bias_ok bias_ok vss 5f
* the pin's net up to the switch, then the gate line across the bank: 50 um
Cw_ibias ibias vss 1f
Cw_ig ig vss 5f
* local nets: under 10 um each
Cw_ma1 ma1 vss 1f
Cw_ma2 ma2 vss 1f
Cw_mo1 mo1 vss 1f
Cw_mo2 mo2 vss 1f
Cw_mk mk vss 1f
Cw_k k vss 1f
Cw_kp1 kp1 vss 1f
Cw_kp2 kp2 vss 1f
Cw_kp3 kp3 vss 1f
.ends

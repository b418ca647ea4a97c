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
* bias_ok: a copy of IBIAS/12 pulls node d down through Rd, and a PMOS detector with its gate on
* d turns on once the drop across Rd passes its own threshold. The trip, IBIAS = 12*|Vgs|/Rd, does
* not follow VDD, and rhigh falls with temperature as the PMOS threshold does. Above the trip the
* branch takes the copy's current or VDD/Rd, whichever is less: 0.17 to 0.38 uA at 4 uA.
* copy: a unit at 0.3 of its width and 1.8 times its length, so IBIAS/12
Xda d ig md vss sg13_hv_nmos w=0.3u l=1.8u
Xdb1 md ig mdb vss sg13_hv_nmos w=0.3u l=7.2u
Xdb2 mdb ig vss vss sg13_hv_nmos w=0.3u l=7.2u
* Rd: 11.5 MOhm, 28 rhigh units of 0.5u/125.5u over an n-well on VDD
* The body on VDD makes the line's own capacitance follow VDD, so that d rises with the supply on
* a fast ramp. On the substrate d lagged, the detector saw the lag as a drop and bias_ok powered up
* high. Rd's +-25% sheet spread is most of the trip's spread.
XRd1 vdd r1 vdd rhigh w=0.5u l=125.5u
XRd2 r1 r2 vdd rhigh w=0.5u l=125.5u
XRd3 r2 r3 vdd rhigh w=0.5u l=125.5u
XRd4 r3 r4 vdd rhigh w=0.5u l=125.5u
XRd5 r4 r5 vdd rhigh w=0.5u l=125.5u
XRd6 r5 r6 vdd rhigh w=0.5u l=125.5u
XRd7 r6 r7 vdd rhigh w=0.5u l=125.5u
XRd8 r7 r8 vdd rhigh w=0.5u l=125.5u
XRd9 r8 r9 vdd rhigh w=0.5u l=125.5u
XRd10 r9 r10 vdd rhigh w=0.5u l=125.5u
XRd11 r10 r11 vdd rhigh w=0.5u l=125.5u
XRd12 r11 r12 vdd rhigh w=0.5u l=125.5u
XRd13 r12 r13 vdd rhigh w=0.5u l=125.5u
XRd14 r13 r14 vdd rhigh w=0.5u l=125.5u
XRd15 r14 r15 vdd rhigh w=0.5u l=125.5u
XRd16 r15 r16 vdd rhigh w=0.5u l=125.5u
XRd17 r16 r17 vdd rhigh w=0.5u l=125.5u
XRd18 r17 r18 vdd rhigh w=0.5u l=125.5u
XRd19 r18 r19 vdd rhigh w=0.5u l=125.5u
XRd20 r19 r20 vdd rhigh w=0.5u l=125.5u
XRd21 r20 r21 vdd rhigh w=0.5u l=125.5u
XRd22 r21 r22 vdd rhigh w=0.5u l=125.5u
XRd23 r22 r23 vdd rhigh w=0.5u l=125.5u
XRd24 r23 r24 vdd rhigh w=0.5u l=125.5u
XRd25 r24 r25 vdd rhigh w=0.5u l=125.5u
XRd26 r25 r26 vdd rhigh w=0.5u l=125.5u
XRd27 r26 r27 vdd rhigh w=0.5u l=125.5u
XRd28 r27 d vdd rhigh w=0.5u l=125.5u
* hysteresis: the top four units are shorted while bias_ok is low, so the rise needs 28/24 of
* the fall's current
Xhs vdd bias_ok r4 vdd sg13_hv_pmos w=0.3u l=0.4u
* detector: wide, so that it stays in weak inversion at its load, and 4 um2 of gate to hold its
* threshold mismatch to a few mV
Xdp det d vdd vdd sg13_hv_pmos w=4u l=1u
* detector load: gated by d through two threshold drops, so it holds det low without IBIAS and
* near the trip, and turns off above the trip, where d is pulled down towards vss
Xpd1 det d pd1 vss sg13_hv_nmos w=0.3u l=10u
Xpd2 pd1 d pd2 vss sg13_hv_nmos w=0.3u l=10u
Xpd3 pd2 pd2 vss vss sg13_hv_nmos w=0.3u l=10u
* EN low pulls det to vss
Xde det enb vss vss sg13_hv_nmos w=0.3u l=0.45u
* first inverter: threshold near 1 V, so that det, which floats halfway while VDD is below about
* 1.5 V, reads low and bias_ok stays low on a fast supply ramp
Xi1n detb det vss vss sg13_hv_nmos w=0.3u l=4u
Xi1p detb det vdd vdd sg13_hv_pmos w=1u l=0.4u
* output inverter
Xbn bias_ok detb vss vss sg13_hv_nmos w=0.5u l=0.45u
Xbp bias_ok detb vdd vdd sg13_hv_pmos w=1u l=0.4u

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
Cw_md md vss 1f
Cw_mdb mdb vss 1f
Cw_pd1 pd1 vss 1f
Cw_pd2 pd2 vss 1f
Cw_det det vss 1f
Cw_detb detb vss 1f
* Rd: links between units 5 um each, d 20 um to the copy, the detector and its load
Cw_r1 r1 vss 1f
Cw_r2 r2 vss 1f
Cw_r3 r3 vss 1f
Cw_r4 r4 vss 1f
Cw_r5 r5 vss 1f
Cw_r6 r6 vss 1f
Cw_r7 r7 vss 1f
Cw_r8 r8 vss 1f
Cw_r9 r9 vss 1f
Cw_r10 r10 vss 1f
Cw_r11 r11 vss 1f
Cw_r12 r12 vss 1f
Cw_r13 r13 vss 1f
Cw_r14 r14 vss 1f
Cw_r15 r15 vss 1f
Cw_r16 r16 vss 1f
Cw_r17 r17 vss 1f
Cw_r18 r18 vss 1f
Cw_r19 r19 vss 1f
Cw_r20 r20 vss 1f
Cw_r21 r21 vss 1f
Cw_r22 r22 vss 1f
Cw_r23 r23 vss 1f
Cw_r24 r24 vss 1f
Cw_r25 r25 vss 1f
Cw_r26 r26 vss 1f
Cw_r27 r27 vss 1f
Cw_d d vss 2f
.ends

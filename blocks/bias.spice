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
* bias_ok: a copy of IBIAS/2 pulls node d down through Rd, and a PMOS detector with its gate on d
* turns on once the drop across Rd passes its own threshold. The trip, |Vgs|/(Rd*IBIAS/2), does
* not follow VDD, and rhigh falls with temperature as the PMOS threshold does. Above the trip d
* sinks to vss and the branch takes VDD/Rd, 1.3 uA at 3.3 V.
* copy: one input unit, so IBIAS/2
Xda d ig md vss sg13_hv_nmos w=1u l=1u
Xdb md ig vss vss sg13_hv_nmos w=1u l=8u
* Rd: 2.46 MOhm, six rhigh units of 0.5u/125.5u. Its +-25% sheet spread is most of the trip's
* spread, so it is sized to put the corners' trips in the middle of the window, on a log scale.
XRd1 vdd ra vss rhigh w=0.5u l=125.5u
XRd2 ra rb vss rhigh w=0.5u l=125.5u
XRd3 rb rc vss rhigh w=0.5u l=125.5u
XRd4 rc re vss rhigh w=0.5u l=125.5u
XRd5 re rf vss rhigh w=0.5u l=125.5u
XRd6 rf d vss rhigh w=0.5u l=125.5u
* hysteresis: 0.3 of the copy, switched in by bias_ok
Xha d ig mh vss sg13_hv_nmos w=0.3u l=1u
Xhb mh ig hs vss sg13_hv_nmos w=0.3u l=8u
Xhs hs bias_ok vss vss sg13_hv_nmos w=0.3u l=0.45u
* detector: wide, so that it reaches its load current close to its threshold, and 4 um2 of gate
* to hold its threshold mismatch to a few mV
Xdp det d vdd vdd sg13_hv_pmos w=4u l=1u
* detector load: 0.15 of IBIAS, so it pulls det down as the current falls
Xla det ig ml vss sg13_hv_nmos w=0.3u l=1u
Xlb ml ig vss vss sg13_hv_nmos w=0.3u l=8u
* keeper: holds det low while bias_ok is low, because with no IBIAS the load is off too. The
* detector must overcome it, so the rise needs 0.3 to 0.4 V more on Rd than the fall, which puts
* the fall at about half the rise. It is long, so its current moves the trip only 3 to 5% over
* 3.0 to 3.6 V.
Xdk1 det detb dk vss sg13_hv_nmos w=0.3u l=10u
Xdk2 dk detb vss vss sg13_hv_nmos w=0.3u l=10u
* EN low pulls det to vss
Xde det enb vss vss sg13_hv_nmos w=0.3u l=0.45u
* first inverter long, to bound its current while det passes slowly
Xi1n detb det vss vss sg13_hv_nmos w=0.3u l=2u
Xi1p detb det vdd vdd sg13_hv_pmos w=0.3u l=2u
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
Cw_mh mh vss 1f
Cw_hs hs vss 1f
Cw_ml ml vss 1f
Cw_det det vss 1f
Cw_dk dk vss 1f
Cw_detb detb vss 1f
* Rd: links between units 5 um each, d 20 um to the copies and the detector
Cw_ra ra vss 1f
Cw_rb rb vss 1f
Cw_rc rc vss 1f
Cw_re re vss 1f
Cw_rf rf vss 1f
Cw_d d vss 2f
.ends

Derlo loop delay: from the tap crossing to drv at mid-swing

* comparator, control and ladder as in the oscillator, the triangle from a ramp source
* tri_i comes through 200 Ohm, about the op-amp's closed-loop output impedance at the
* comparator's kick, and ramps at the corner's slope VDD/(2RC) through each threshold in the
* oscillator's direction: up through tap75, then, after a fast return, down through tap25. ref
* comes through the real tap (DR-3) and drv carries derlo_rc's R into a node held at VDD/2 (DR-2).
Xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
Xctl en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
Xcmp tri_i ref cmp ib_cmp enb vdd vss derlo_comp
Xlad ph phb enb vg ref drv vdd vss derlo_ladder
Xbuf ph enb clk vdd vss derlo_buf
XRa drv ra  vss rhigh w=1u l=84.45u
XRb ra  rb  vss rhigh w=1u l=84.45u
XRc rb  rc  vss rhigh w=1u l=84.45u
XRd rc  sum vss rhigh w=1u l=84.45u
Vsum sum 0 {vdd/2}
Ropa ib_opa vdd 200k
Cclk clk 0 1p
.include benches/reference.spice
Xref ibias vdd vss ibias_reference
Cibias ibias 0 1p

* triangle: 0.4 us of ramp before each tap, 0.3 us past it; ta and slope are set below
.param ta = 6u
.param slope = 0.33e6
Vtri trs 0 pwl(0 {vdd/2} {ta} {vdd/2} {ta+20n} {0.75*vdd-0.4u*slope} {ta+20n+0.7u}
+ {0.75*vdd+0.3u*slope} {ta+0.8u} {0.25*vdd+0.4u*slope} {ta+0.8u+0.7u} {0.25*vdd-0.3u*slope})
Rtri trs tri_i 200
Ctri tri_i 0 50f

* bare copies of derlo_rc's R and C, for the slope
Vr1 r1 0 {vdd}
XR1a r1  r1a vss rhigh w=1u l=84.45u
XR1b r1a r1b vss rhigh w=1u l=84.45u
XR1c r1b r1c vss rhigh w=1u l=84.45u
XR1d r1c s1  vss rhigh w=1u l=84.45u
Vs1 s1 0 {vdd/2}
XC3a s3 t3 cap_cmim w=40.78u l=40.78u
XC3b s3 t3 cap_cmim w=40.78u l=40.78u
XC3c s3 t3 cap_cmim w=40.78u l=40.78u
XC3d s3 t3 cap_cmim w=40.78u l=40.78u
Vs3 s3 0 {vdd/2}
Vt3 t3 0 pwl(0 {vdd/4} 0.4u {vdd/4} 0.9u {0.75*vdd})

* supply, EN at 1 us
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
.csparam vddv={vdd}

.control
* read R, C and the release of the reset, with the triangle still parked at mid-rail
save i(vs1) i(vs3) v(rst)
tran 2n 7u 0 50n uic
meas tran i1 avg i(vs1) from=0.5u to=0.9u
meas tran i3 avg i(vs3) from=0.5u to=0.85u
meas tran trel when v(rst)=0.5*vddv fall=1 td=1.01u
let r_ohm = (vddv/2)/abs(i1)
let c_f = abs(i3)/(0.5*vddv/0.5u)
let sl = vddv/(2*r_ohm*c_f)
let tav = trel + 0.3u
let tper = 2e6*r_ohm*c_f
let tdn = tav + 0.8u
let tstop = tav + 1.5u
set tper_s = "$&tper"
set tav_s = "$&tav"
set tdn_s = "$&tdn"
set tstop_s = "$&tstop"
alterparam slope = $&sl
alterparam ta = $&tav
reset

* ramp through both thresholds
save v(tri_i) v(xlad.tap75) v(xlad.tap25) v(cmp) v(drv)
tran 1n $tstop_s 0 5n uic
meas tran tmu when v(cmp)=0.5*vddv rise=1 td=$tav_s
meas tran tdu when v(drv)=0.5*vddv rise=1 td=$tav_s
meas tran tmd when v(cmp)=0.5*vddv fall=1 td=$tdn_s
meas tran tdd when v(drv)=0.5*vddv fall=1 td=$tdn_s

* time each turn from the triangle's crossing of the tap itself
* Near the decision the comparator's input couples the ramp into ref and moves the active tap
* towards the triangle, so the crossing is taken against the tap as it is at that instant.
* t_loop includes the comparator's hysteresis (DR-10) and its offset at that threshold.
meas tran tcu when v(tri_i)=v(xlad.tap75) rise=1 td=$tav_s
meas tran tcd when v(tri_i)=v(xlad.tap25) fall=1 td=$tdn_s
let t_up_ns = 1e9*(tdu - tcu)
let t_down_ns = 1e9*(tdd - tcd)
let t_comp_ns = 1e9*max(tmu - tcu, tmd - tcd)
let t_loop_ns = max(t_up_ns, t_down_ns)
let period_ideal_us = $tper_s
let t_loop_share_pct = 100*4*(t_loop_ns*1e-3)/period_ideal_us
print t_up_ns t_down_ns period_ideal_us
print t_comp_ns t_loop_ns t_loop_share_pct
.endc
.end

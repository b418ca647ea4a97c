Derlo model run: loop delay at each threshold

* comparator, control and ladder as in the oscillator, the triangle from a source
* tri_i comes through 200 Ohm, about the op-amp's closed-loop output impedance at the
* comparator's kick, and ramps at the corner's slope VDD/(2RC) through each threshold in the
* oscillator's direction: up through tap75 after the release, then, after a fast return, down
* through tap25. drv carries derlo_rc's R into a node held at VDD/2.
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
Iibias vdd ibias 4u
Cibias ibias 0 1p

* triangle: 0.4 us of ramp before each tap, 0.3 us past it
Vtri trs 0 pwl(0 {vdd/2} {ta} {vdd/2} {ta+20n} {0.75*vdd-0.4u*slope} {ta+20n+0.7u}
+ {0.75*vdd+0.3u*slope} {ta+0.8u} {0.25*vdd+0.4u*slope} {ta+0.8u+0.7u} {0.25*vdd-0.3u*slope})
Rtri trs tri_i 200
Ctri tri_i 0 50f

* supply, EN at 1 us
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
.csparam vddv={vdd}
.csparam tav={ta}
.csparam slv={slope}

.control
save v(tri_i) v(xlad.tap75) v(xlad.tap25) v(cmp) v(drv)
let tstop = tav + 1.5u
set tstopv = "$&tstop"
tran 1n $tstopv 0 1n uic

* decisions and drive edges after the ramp starts
set tav_s = "$&tav"
meas tran tmu when v(cmp)=0.5*vddv rise=1 td=$tav_s
meas tran tdu when v(drv)=0.5*vddv rise=1 td=$tav_s
let tdn = tav + 0.8u
set tdn_s = "$&tdn"
meas tran tmd when v(cmp)=0.5*vddv fall=1 td=$tdn_s
meas tran tdd when v(drv)=0.5*vddv fall=1 td=$tdn_s

* find each tap crossing on the straight ramp, 200 ns before the decision, as the loop bench does
let tqu = tmu - 200n
let tqd = tmd - 200n
meas tran vtu find v(xlad.tap75) at=$&tqu
meas tran vqu find v(tri_i) at=$&tqu
meas tran vtd find v(xlad.tap25) at=$&tqd
meas tran vqd find v(tri_i) at=$&tqd
let tcu = tqu + (vtu - vqu)/slv
let tcd = tqd + (vqd - vtd)/slv
let t_up_ns = 1e9*(tdu - tcu)
let t_down_ns = 1e9*(tdd - tcd)
print t_up_ns t_down_ns
.endc
.end

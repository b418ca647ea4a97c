Derlo loop delay: from the tap crossing to drv at mid-swing

* oscillator loop around an ideal integrator
* The real comparator, control, ladder and derlo_rc close the loop, so the triangle has the
* corner's slope, ref comes through the tap's resistance and capacitance (DR-3) and drv carries R
* (DR-2). Only the integrator's amplifier is ideal, so that the delay alone is seen.
Xctl en bok cmp enb ph phb rst vdd vss derlo_ctl
Xcmp tri_i ref cmp ibc enb vdd vss derlo_comp
Xlad ph phb enb vg ref drv vdd vss derlo_ladder
Xrc drv sum tri_i tri rst vss derlo_rc
* ideal amplifier: 0.1 S into 10 pF and 10 MOhm
* A gain with no pole of its own oscillates against Rz and the capacitor's bottom-plate wire
* (a pole near 10 GHz) and stops the run at the first edge, so its bandwidth is held at 1.6 GHz,
* still a thousand times the real op-amp's.
Gop 0 tri_i vg sum 0.1
Cop tri_i 0 10p
Rop tri_i 0 10meg
Ctri tri 0 3p
Ibc ibc vss 2u
* VDD ramps up in 200 ns from an all-zero start (uic): the disabled blocks have no operating
* point that ngspice finds (Derlo design notes, "Benches")
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
Bbok bok 0 v = v(vdd)
.csparam vddv={vdd}
.control
save v(tri_i) v(ref) v(xlad.tap75) v(xlad.tap25) v(cmp) v(drv) v(ph) v(rst)
tran 1n 25u 0 1n uic
* skip the release
* The reset switch's channel charge kicks sum when rst falls, and the ideal amplifier answers
* with a ring of about 1 ns that crosses 0.55 VDD, so the slope is sought from 50 ns after it.
meas tran trel when v(rst)=0.5*vddv fall=1 td=1.1u
let tslope = trel + 50n
meas tran ta when v(tri_i)=0.55*vddv rise=1 td=$&tslope
meas tran tb when v(tri_i)=0.7*vddv rise=1 td=$&tslope
meas tran tmu when v(cmp)=0.5*vddv rise=1 td=1.1u
meas tran tdu when v(drv)=0.5*vddv rise=1 td=1.1u
* the falling half is sought from 100 ns after drv rose, well after the rising decision
let tdn = tdu + 100n
meas tran tfa when v(tri_i)=0.45*vddv fall=1 td=$&tdn
meas tran tfb when v(tri_i)=0.3*vddv fall=1 td=$&tdn
meas tran tmd when v(cmp)=0.5*vddv fall=1 td=$&tdn
meas tran tdd when v(drv)=0.5*vddv fall=1 td=$&tdn
* find each crossing on the straight ramp
* At the decision ref jumps to the other tap and the dummy's charge kicks both taps, so a
* crossing read at ref after the decision can be that jump (0.67 ns at ss_cold), and a comparator
* whose offset decides early never meets the tap at all. The ramp is extended from 200 ns before
* the decision to the tap's voltage at that instant. t_loop runs from there to drv at VDD/2 and
* includes the comparator's hysteresis (DR-10) and its offset at that threshold.
let sup = 0.15*vddv/(tb - ta)
let sdn = 0.15*vddv/(tfb - tfa)
let tqu = tmu - 200n
let tqd = tmd - 200n
meas tran vtu find v(xlad.tap75) at=$&tqu
meas tran vqu find v(tri_i) at=$&tqu
meas tran vtd find v(xlad.tap25) at=$&tqd
meas tran vqd find v(tri_i) at=$&tqd
let tcu = tqu + (vtu - vqu)/sup
let tcd = tqd + (vqd - vtd)/sdn
* T = 2RC from the rising slope between 0.55 and 0.7 VDD; the worse turn is reported
let tper = (tb - ta)/0.15
let t_comp_ns = 1e9*max(tmu - tcu, tmd - tcd)
let t_loop_ns = 1e9*max(tdu - tcu, tdd - tcd)
let t_loop_share_pct = 100*4*(t_loop_ns*1e-9)/tper
let t_up_ns = 1e9*(tdu - tcu)
let t_down_ns = 1e9*(tdd - tcd)
let period_ideal_us = tper*1e6
print t_up_ns t_down_ns period_ideal_us
print t_comp_ns t_loop_ns t_loop_share_pct
.endc
.end

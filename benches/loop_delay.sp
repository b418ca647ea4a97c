Derlo loop delay: from the tap crossing to drv at mid-swing
* The oscillator's loop with an ideal integrator, so that only the delay is seen: the real
* comparator, control and ladder (taps, their 2 pF, the steering switches and the drive), R and
* C in a real derlo_rc whose summing node an ideal amplifier (gain 1e6) holds at the ladder's vg.
* So the triangle has the corner's own slope, ref comes through the tap's own resistance and
* capacitance (the design review's DR-3), and drv carries R (DR-2). Bias currents are ideal
* 2 uA sinks, bias_ok is tied high; EN rises at 1 us and ctl releases after its settling time.
* Measures start at 1.1 us, after EN. t_cross is where the triangle crosses ref (before ref switches: the switch moves ref away from
* the triangle, so there is one crossing a half period); t_loop runs from it to drv at VDD/2, and
* includes the comparator's hysteresis (DR-10). Figures, the worse of the rising and falling
* crossings: t_comp_ns (to cmp at VDD/2), t_loop_ns, and t_loop_share_pct = 100*4*t_loop/T with
* T = 2RC taken from the triangle's own slope S between 0.55 and 0.7 VDD (T = VDD/S).
Xctl en bok cmp enb ph phb rst vdd vss derlo_ctl
Xcmp tri_i ref cmp ibc enb vdd vss derlo_comp
Xlad ph phb enb vg ref drv vdd vss derlo_ladder
Xrc drv sum tri_i tri rst vss derlo_rc
Eop tri_i 0 vg sum 1e6
Ctri tri 0 3p
Ibc ibc vss 2u
* VDD ramps up in 200 ns from an all-zero start (uic): the disabled blocks have no operating
* point that ngspice finds (doc/design-notes.md)
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
Bbok bok 0 v = v(vdd)
.csparam vddv={vdd}
.control
save v(tri_i) v(ref) v(cmp) v(drv) v(ph)
tran 1n 25u 0 1n uic
meas tran ta when v(tri_i)=0.55*vddv rise=1 td=1.1u
meas tran tb when v(tri_i)=0.7*vddv rise=1 td=1.1u
meas tran tcu when v(tri_i)=v(ref) rise=1 td=1.1u
meas tran tmu when v(cmp)=0.5*vddv rise=1 td=1.1u
meas tran tdu when v(drv)=0.5*vddv rise=1 td=1.1u
* the falling crossing is sought from 100 ns after drv rose: right after the decision the
* switching of ref can touch the triangle for an instant, which is not the next crossing
let tdn = tdu + 100n
meas tran tcd when v(tri_i)=v(ref) fall=1 td=$&tdn
meas tran tmd when v(cmp)=0.5*vddv fall=1 td=$&tdn
meas tran tdd when v(drv)=0.5*vddv fall=1 td=$&tdn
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

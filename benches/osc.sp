Derlo oscillator at one corner
* derlo_osc from EN low; EN rises at 1 us (10 ns edge); the run goes on until two settled periods
* follow the first full one. IBIAS is 4 uA fed from VDD, so idd counts it. CLK carries 1 pF, TRI
* 2 pF plus 1 pF of pad (the design review's DR-9).
* The ideal period 4*k*R*C (k = 0.5) comes from copies of the same rhigh and cap_cmim in this deck
* at this corner: three more derlo_rc (xr1, xr2, xr3), with VDD/2 across R at both positions that
* the oscillator uses (drv at VDD and at VSS, sum at VDD/2) for R, and C from the current of a
* known ramp. The deck writes
* osc_ideal.txt and osc_wave.txt; the post script tools/osc_extract.py prints period_error_pct,
* duty_pct, first_period_us, idd_ua and eps_mv.
.include blocks/osc.spice
Xosc vdd vss ibias en clk tri derlo_osc
* VDD ramps up in 200 ns from an all-zero start (uic): the whole disabled oscillator, whose
* power-down leaves many nodes held only by leakage, has no operating point that ngspice finds
* (Derlo design notes, "Benches"); EN then rises at 1 us from a settled EN-low state.
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Iibias vdd ibias 4u
* the IBIAS pin carries 1 pF of pad, as TRI does
Cibias ibias 0 1p
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
Cclk clk 0 1p
Ctri tri 0 3p
* the reference copies, measured in the same run: R with drv at VDD (xr1) and at VSS (xr2), sum
* at VDD/2; C (xr3) with sum held at VDD/2 and tri_i ramped from 0.25 to 0.75 VDD over 10 us
Xr1 vdd s1 t1 p1 0 vss derlo_rc
Vs1 s1 0 {vdd/2}
Vt1 t1 0 {vdd/2}
Xr2 0 s2 t2 p2 0 vss derlo_rc
Vs2 s2 0 {vdd/2}
Vt2 t2 0 {vdd/2}
Xr3 d3 s3 t3 p3 0 vss derlo_rc
Vd3 d3 0 {vdd/2}
Vs3 s3 0 {vdd/2}
Vt3 t3 0 pwl(0 {vdd/4} 1u {vdd/4} 11u {0.75*vdd})
.csparam vddv={vdd}
.control
* 75 us: EN, settling, the first full period and two more at the slowest corner (T about 16 us)
save v(clk) v(en) v(xosc.sum) v(xosc.vg) i(vdd) i(vs1) i(vs2) i(vs3)
tran 2n 75u 0 5n uic
meas tran i1 avg i(vs1) from=3u to=9u
meas tran i2 avg i(vs2) from=3u to=9u
meas tran i3 avg i(vs3) from=3u to=9u
* R at each position is VDD/2 over its current; C is the current over the ramp's slope
let r_ohm = ((vddv/2)/abs(i1) + (vddv/2)/abs(i2))/2
let c_f = abs(i3)/(0.5*vddv/10u)
set rv = "$&r_ohm"
set cv = "$&c_f"
echo r_ohm = $rv > osc_ideal.txt
echo c_f = $cv >> osc_ideal.txt
echo vdd_v = $&vddv >> osc_ideal.txt
let r_kohm = r_ohm/1k
let c_pf = c_f*1e12
print r_kohm c_pf
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(clk) v(en) v(xosc.sum) v(xosc.vg) idd
.endc
.end

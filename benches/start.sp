Derlo start-up: the first full period in three starts
* Three oscillators in one run (the design review's DR-6), each with IBIAS 4 uA fed from its VDD,
* CLK into 1 pF and TRI into 3 pF:
*  a: power-up with EN tied high; VDD ramps from 0 in 1 us; timed from the start of the ramp.
*  b: EN rises at 1 us, IBIAS arrives 5 us later (6 us); timed from EN.
*  c: EN rises at 1 us, then a 100 ns EN-low pulse at 20 us; timed from EN's return at 20.1 us.
* Each figure runs to the second CLK rise after its start: the end of the first full period.
.include blocks/osc.spice
Xa vdda vss ibiasa vdda clka tria derlo_osc
Vdda vdda 0 pwl(0 0 1u {vdd})
Iia vdda ibiasa 4u
Xb vdd vss ibiasb enb clkb trib derlo_osc
Iib vdd ibiasb pwl(0 0 6u 0 6.01u 4u)
Benb enb 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
Xc vdd vss ibiasc enc clkc tric derlo_osc
Iic vdd ibiasc 4u
Benc enc 0 v = v(vdd)*(min(max((time - 1u)/10n, 0), 1) - min(max((time - 20u)/10n, 0), 1) + min(max((time - 20.1u)/10n, 0), 1))
* b and c: VDD ramps up in 200 ns from an all-zero start (uic), as in the osc bench
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Cla clka 0 1p
Clb clkb 0 1p
Clc clkc 0 1p
Cta tria 0 3p
Ctb trib 0 3p
Ctc tric 0 3p
.csparam vddv={vdd}
.control
save v(clka) v(clkb) v(clkc) v(enc)
tran 2n 60u 0 5n uic
meas tran tpa when v(clka)=0.5*vddv rise=2
meas tran tpb when v(clkb)=0.5*vddv rise=2
meas tran tpc when v(clkc)=0.5*vddv rise=2 td=20.1u
let first_period_powerup_us = tpa*1e6
let first_period_late_ibias_us = (tpb - 1u)*1e6
let first_period_en_pulse_us = (tpc - 20.1u)*1e6
print first_period_powerup_us first_period_late_ibias_us first_period_en_pulse_us
.endc
.end

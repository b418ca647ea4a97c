Derlo start-up: the first full period in three starts
* Three oscillators in one run (DR-6), each with IBIAS 4 uA from its VDD, CLK into 1 pF and TRI
* into 3 pF: a powers up with EN tied high, timed from the start of its 1 us VDD ramp; b has EN
* rising at 1 us and IBIAS 5 us later, timed from EN; c gets a 100 ns EN-low pulse while it runs,
* timed from EN's return. Each figure runs to the second CLK rise after its start.
.include blocks/osc.spice
.param tpulse=20u

* power-up with EN high
Xa vdda vss ibiasa vdda clka tria derlo_osc
Vdda vdda 0 pwl(0 0 1u {vdd})
Iia vdda ibiasa 4u

* IBIAS 5 us after EN
Xb vdd vss ibiasb enb clkb trib derlo_osc
Iib vdd ibiasb pwl(0 0 6u 0 6.01u 4u)
Benb enb 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)

* EN-low pulse of 100 ns at tpulse
Xc vdd vss ibiasc enc clkc tric derlo_osc
Iic vdd ibiasc 4u
Benc enc 0 v = v(vdd)*(min(max((time - 1u)/10n, 0), 1) - min(max((time - tpulse)/10n, 0), 1) + min(max((time - tpulse - 100n)/10n, 0), 1))

* supply and loads
* Start b and c from all zero with VDD ramping, as the osc bench does.
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Cla clka 0 1p
Clb clkb 0 1p
Clc clkc 0 1p
Cta tria 0 3p
Ctb trib 0 3p
Ctc tric 0 3p

* the corner's R and C, from bare copies of derlo_rc's units, for the run's length
XRa 0  ra rc0 rhigh w=1u l=84.45u
XRb ra rb rc0 rhigh w=1u l=84.45u
XRc rb rc rc0 rhigh w=1u l=84.45u
XRd rc s1 rc0 rhigh w=1u l=84.45u
Vrc0 rc0 0 0
Vs1 s1 0 {vdd/2}
XCa s3 t3 cap_cmim w=40.78u l=40.78u
XCb s3 t3 cap_cmim w=40.78u l=40.78u
XCc s3 t3 cap_cmim w=40.78u l=40.78u
XCd s3 t3 cap_cmim w=40.78u l=40.78u
Vs3 s3 0 {vdd/2}
Vt3 t3 0 pwl(0 {vdd/4} 0.4u {vdd/4} 0.9u {0.75*vdd})
.csparam vddv={vdd}

.control
* measure T = 2RC before any start
save i(vs1) i(vs3)
tran 2n 1u 0 5n uic
meas tran i1 avg i(vs1) from=0.5u to=0.9u
meas tran i3 avg i(vs3) from=0.5u to=0.85u
let tper = 2*((vddv/2)/abs(i1))*(abs(i3)/(0.5*vddv/0.5u))

* place the pulse and the end
* The pulse falls 1.25 T after EN, in the middle of a running period at every corner; the run
* ends 1.7 T after it: the settling time (under 0.2 T), the first full period (1.25 T) and a
* quarter period spare.
let tp = 1u + 1.25*tper
let tstop = tp + 0.1u + 1.7*tper
let tpulse_us = tp*1e6
let tstop_us = tstop*1e6
print tpulse_us tstop_us
set tpv = "$&tp"
set tstopv = "$&tstop"
alterparam tpulse = $tpv
reset
save v(clka) v(clkb) v(clkc) v(enc)
tran 2n $tstopv 0 5n uic

meas tran tpa when v(clka)=0.5*vddv rise=2
meas tran tpb when v(clkb)=0.5*vddv rise=2
meas tran tpc when v(clkc)=0.5*vddv rise=2 td=$tpv
let first_period_powerup_us = tpa*1e6
let first_period_late_ibias_us = (tpb - 1u)*1e6
let first_period_en_pulse_us = (tpc - $tpv - 100n)*1e6
print first_period_powerup_us first_period_late_ibias_us first_period_en_pulse_us
.endc
.end

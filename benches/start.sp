Derlo start-up: the first full period in four starts
* One oscillator started four ways in turn (DR-6, DR-17), IBIAS 4 uA from a PMOS mirror on VDD,
* CLK into 1 pF and TRI into 3 pF. powerup: EN rises with VDD, both from 0 in 1 us, timed from the
* start of the ramp. late_ibias: EN rises at 1 us and the reference current 5 us later, timed from
* EN. en_pulse: a 100 ns EN-low pulse while it runs, timed from EN's return. slow_ramp: EN tied to
* VDD, both ramped from 0 over tslow (20 us), timed from VDD reaching 3.0 V, the bottom of the
* supply range, to the end of the first full period that ends after it. Each figure runs to the
* second CLK rise after its start.
.include blocks/osc.spice
.include benches/reference.spice
Xosc vdd vss ibias en clk tri derlo_osc
.param tramp=200n ena=1u enb=1.01u tibias=1n pulse=0 tpulse=20u iref=4u tslow=20u tslowmax=5n

* supply and pins
* Start from all zero with VDD ramping, as the osc bench does.
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Xref ibias vdd vss ibias_reference iref={iref} delay={tibias}
Cibias ibias 0 1p
* EN rises from ena to enb and, with pulse = 1, falls for 100 ns at tpulse; a PWL source gives
* the solver its corners, where a B-source's kinks stopped 10 ns steps
Ven en 0 pwl(0 0 {ena} 0 {enb} {vdd} {tpulse} {vdd} {tpulse+10n} {vdd*(1-pulse)} {tpulse+100n}
+ {vdd*(1-pulse)} {tpulse+110n} {vdd})
Cclk clk 0 1p
Ctri tri 0 3p

* the corner's R and C, for the runs' lengths
XR 0 s1 vss ideal_r
Vs1 s1 0 {vdd/2}
XC s3 t3 ideal_c
Vs3 s3 0 {vdd/2}
Vt3 t3 0 pwl(0 {vdd/4} 0.4u {vdd/4} 0.9u {0.75*vdd})
.csparam vddv={vdd}
.csparam tslowv={tslow}
.csparam tslowmaxv={tslowmax}

.control
* measure T = 2RC before any start
save i(vs1) i(vs3)
tran 2n 1u 0 5n uic
meas tran i1 avg i(vs1) from=0.5u to=0.9u
meas tran i3 avg i(vs3) from=0.5u to=0.85u
let tper = 2*((vddv/2)/abs(i1))*(abs(i3)/(0.5*vddv/0.5u))

* place the pulse and the ends
* The pulse falls 1.25 T after EN, in the middle of a running period at every corner. Each run
* ends 1.75 T after its start: the settling time (at most 0.2 T), the first full period (1.25 T)
* and 0.3 T spare.
let tp = 1u + 1.25*tper
let tend_powerup = 1u + 1.75*tper
let tend_late = 6u + 1.75*tper
let tend_pulse = tp + 0.1u + 1.75*tper
let tmin = tslowv*3.0/vddv
let tend_slow = tmin + 1.75*tper
let tpulse_slow = tend_slow + 1u
set tpv = "$&tp"
set tend1 = "$&tend_powerup"
set tend2 = "$&tend_late"
set tend3 = "$&tend_pulse"
set tminv = "$&tmin"
set tend4 = "$&tend_slow"
set tps4 = "$&tpulse_slow"
set tslows = "$&tslowv"
set tslowmaxs = "$&tslowmaxv"
set tperv = "$&tper"
destroy all

* power-up with EN tied high
alterparam tramp = 1u
alterparam ena = 1p
alterparam enb = 1u
reset
save v(clk)
tran 2n $tend1 0 10n uic
meas tran tpa when v(clk)=0.5*vddv rise=2
let first_period_powerup_us = tpa*1e6
set fpa = "$&first_period_powerup_us"
destroy all

* IBIAS 5 us after EN
alterparam tramp = 200n
alterparam ena = 1u
alterparam enb = 1.01u
alterparam tibias = 6u
reset
save v(clk)
tran 2n $tend2 0 10n uic
meas tran tpb when v(clk)=0.5*vddv rise=2
let first_period_late_ibias_us = (tpb - 1u)*1e6
set fpb = "$&first_period_late_ibias_us"
destroy all

* EN-low pulse of 100 ns while running
alterparam tibias = 1n
alterparam pulse = 1
alterparam tpulse = $tpv
reset
save v(clk)
tran 2n $tend3 0 10n uic
meas tran tpc when v(clk)=0.5*vddv rise=2 td=$tpv
let first_period_en_pulse_us = (tpc - $tpv - 100n)*1e6
set fpc = "$&first_period_en_pulse_us"
destroy all

* EN tied to VDD, both ramped over tslow
* The step limit is 5 ns (design notes, item 65); make crossings sets 20 ns for its 1 ms ramp.
* A period that lies wholly inside a linear ramp is still 2RC, because the thresholds and the
* slope both scale with VDD; the one in which the ramp ends is short. The figure ends at the
* first CLK rise after VDD reaches 3.0 V, or at the second rise when the first comes after it.
* Move the pulse's corners past the run: EN's PWL must keep its times in order after enb.
alterparam pulse = 0
alterparam tpulse = $tps4
alterparam tramp = $tslows
alterparam ena = 1p
alterparam enb = $tslows
reset
save v(clk)
tran 2n $tend4 0 $tslowmaxs uic
meas tran tr1 when v(clk)=0.5*vddv rise=1
meas tran tr2 when v(clk)=0.5*vddv rise=2
meas tran tr3 when v(clk)=0.5*vddv rise=1 td=$tminv
if tr1 ge $tminv
  let tfirst = tr2
else
  let tfirst = tr3
end
let first_period_slow_ramp_us = (tfirst - $tminv)*1e6
let slow_ramp_first_period_pct = 100*((tr2 - tr1)/$tperv - 1)
set fpd = "$&first_period_slow_ramp_us"
set fpe = "$&slow_ramp_first_period_pct"

echo "first_period_powerup_us = $fpa"
echo "first_period_late_ibias_us = $fpb"
echo "first_period_en_pulse_us = $fpc"
echo "first_period_slow_ramp_us = $fpd"
echo "slow_ramp_first_period_pct = $fpe"
.endc
.end

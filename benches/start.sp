Derlo start-up
.include blocks/osc.spice
.include benches/reference.spice
Xosc vdd vss ibias en clk tri derlo_osc
.param tramp=1u tdip=1 vdip=1.0 tibias=1n tloss=1 entied=1 ena=1u enb=1.01u pulse=0 tpulse=1
.param iref=4u tslow=20u tslowmax=10n

* supply, with a dip at tdip
Vdd vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 1u} {vdip} {tdip + 3u} {vdip}
+ {tdip + 4u} {vdd})
Vss vss 0 0

* IBIAS from the bench reference, late by tibias, lost at tloss
Xref ibias vdd vss ibias_reference iref={iref} delay={tibias} tloss={tloss}
Cibias ibias 0 1p

* EN from a gate on VDD
* With entied = 1 the gate's input is high from time zero, so EN follows VDD as a pin tied to
* VDD would. Otherwise EN rises from ena to enb and, with pulse = 1, falls for 100 ns at tpulse.
Venin enin 0 pwl(0 {vdd*entied} {ena} {vdd*entied} {enb} {vdd} {tpulse} {vdd} {tpulse + 1n}
+ {vdd*(1 - pulse)} {tpulse + 100n} {vdd*(1 - pulse)} {tpulse + 101n} {vdd})
Xen enin en vdd vss en_driver

* loads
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
let tperm = 2*((vddv/2)/abs(i1))*(abs(i3)/(0.5*vddv/0.5u))
set tperv = "$&tperm"
destroy all

* keep T and the running figures in the const plot, which outlives each run's plot
setplot const
let tper = $tperv
let t3v = 3.0/vddv
set t3vs = "$&t3v"
set tslows = "$&tslowv"
let start_faults = 0
let release_min = 10
let first_period_ramps_us = 0
let first_period_slow_ramp_us = 0
let slow_ramp_first_period_pct = 0

* run powerup, a VDD dip and an IBIAS loss in one run
* VDD rises from 0 in 1 us with EN tied to it. The dip takes VDD to 1.0 V in 1 us, holds it 2 us
* and brings it back in 1 us, and the loss takes IBIAS to zero in 1 us for 5 us and back.
* The dip comes 1.75 T after the start and the loss 1.75 T after the dip: each first full period
* takes the settling time (at most 0.2 T) and 1.25 T. A first period that is not over before the
* next event fails the run.
let tdip_a = 1u + 1.75*tper
let tback_a = tdip_a + 4u
let tloss_a = tback_a + 1.75*tper
let tret_a = tloss_a + 7u
let tend_a = tret_a + 2*tper
set tdip_as = "$&tdip_a"
set tback_as = "$&tback_a"
set tloss_as = "$&tloss_a"
set tret_as = "$&tret_a"
set tend_as = "$&tend_a"
alterparam tdip = $tdip_as
alterparam tloss = $tloss_as
reset
save v(clk) v(vdd) v(xosc.ph) v(xosc.rst) v(xosc.drv)
tran 2n $tend_as 0 10n uic

* time powerup's first full period, release and early edges
* rst opens where it falls through half of VDD. The search starts where VDD passes 0.6 V, below
* which no gate switches.
meas tran tpa when v(clk)=0.5*vddv rise=2
meas tran tturn when v(xosc.drv)=0.5*vddv rise=2
if tpa > $tdip_as
  echo powerup: the first full period is not over before the dip
  let const.start_faults = const.start_faults + 1
end
let first_period_powerup_us = tpa*1e6
set fpa = "$&first_period_powerup_us"
let tpulse_c = tturn - 10n
set tpulse_cs = "$&tpulse_c"
meas tran t06 when v(vdd)=0.6 rise=1
meas tran trel when v(xosc.rst)=0.5*v(vdd) fall=1 td=t06
meas tran vrel find v(vdd) at=trel
let xclk = v(clk) - 0.5*v(vdd)
let xph = v(xosc.ph) - 0.5*v(vdd)
meas tran xclkmax max xclk from=t06 to=trel
meas tran xphmax max xph from=t06 to=trel
echo powerup: rst opens at VDD = $&vrel V, CLK and ph at most $&xclkmax and $&xphmax V above VDD/2 before
if (xclkmax > 0) | (xphmax > 0)
  let const.start_faults = const.start_faults + 1
end
if vrel < const.release_min
  let const.release_min = vrel
end

* check the dip, timed from VDD's return
* It must close rst, and no edge may come before rst opens again.
meas tran tpe when v(clk)=0.5*vddv rise=2 td=$tback_as
if tpe > $tloss_as
  echo dip: the first full period is not over before the loss
  let const.start_faults = const.start_faults + 1
end
let first_period_dip_us = (tpe - $tback_as)*1e6
set fpe = "$&first_period_dip_us"
meas tran tclose when v(xosc.rst)=0.5*v(vdd) rise=1 td=$tdip_as
if tclose > $tback_as
  echo dip: rst does not close during the dip
  let const.start_faults = const.start_faults + 1
end
meas tran trel2 when v(xosc.rst)=0.5*v(vdd) fall=1 td=tclose
meas tran vrel2 find v(vdd) at=trel2
let tq = tclose + 50n
meas tran xclkmax2 max xclk from=tq to=trel2
meas tran xphmax2 max xph from=tq to=trel2
echo dip: rst opens at VDD = $&vrel2 V, CLK and ph at most $&xclkmax2 and $&xphmax2 V above VDD/2 before
if (xclkmax2 > 0) | (xphmax2 > 0)
  let const.start_faults = const.start_faults + 1
end
if vrel2 < const.release_min
  let const.release_min = vrel2
end

* check the IBIAS loss, timed from its return
meas tran tpf when v(clk)=0.5*vddv rise=2 td=$tret_as
let first_period_ibias_loss_us = (tpf - $tret_as)*1e6
set fpf = "$&first_period_ibias_loss_us"
meas tran rstmax max v(xosc.rst) from=$tloss_as to=$tret_as
if rstmax < 0.5*vddv
  echo ibias_loss: rst does not close during the loss
  let const.start_faults = const.start_faults + 1
end
destroy all
alterparam tdip = 1
alterparam tloss = 1

* run late IBIAS, timed from EN
* EN rises at 1 us and IBIAS 5 us later.
let tend_b = 6u + 1.75*tper
set tend_bs = "$&tend_b"
alterparam tramp = 200n
alterparam entied = 0
alterparam tibias = 6u
reset
save v(clk)
tran 2n $tend_bs 0 10n uic
meas tran tpb when v(clk)=0.5*vddv rise=2
let first_period_late_ibias_us = (tpb - 1u)*1e6
set fpb = "$&first_period_late_ibias_us"
destroy all

* run an EN-low pulse, timed from EN's return
* The 100 ns pulse falls 10 ns before the turn that ends powerup's first full period, where C
* holds the most charge.
let tend_c = $tpulse_cs + 0.1u + 1.75*tper
set tend_cs = "$&tend_c"
alterparam tramp = 1u
alterparam entied = 1
alterparam tibias = 1n
alterparam pulse = 1
alterparam tpulse = $tpulse_cs
reset
save v(clk)
tran 2n $tend_cs 0 10n uic
meas tran tpc when v(clk)=0.5*vddv rise=2 td=$tpulse_cs
let first_period_en_pulse_us = (tpc - $tpulse_cs - 100n)*1e6
set fpc = "$&first_period_en_pulse_us"
destroy all
alterparam pulse = 0
alterparam tpulse = 1

* run supply ramps of 2 to 10 us and tslow with EN tied to VDD
* A period that lies wholly inside a linear ramp is still 2RC, because the thresholds and the
* slope both scale with VDD, and the one in which the ramp ends is short. Each figure ends at the
* first CLK rise after VDD reaches 3.0 V, or at the second rise when the first comes after it.
* The step limit is tslowmax, 10 ns; make crossings sets 20 ns for its 1 ms ramp.
foreach tr 2u 4u 6u 10u $tslows
  let tmin = $tr*$t3vs
  let tend_d = tmin + 1.6*tper
  set tmins = "$&tmin"
  set tend_ds = "$&tend_d"
  alterparam tramp = $tr
  reset
  save v(clk) v(vdd) v(xosc.ph) v(xosc.rst)
  tran 2n $tend_ds 0 $&tslowmaxv uic
  meas tran tr1 when v(clk)=0.5*vddv rise=1
  meas tran tr2 when v(clk)=0.5*vddv rise=2
  meas tran tr3 when v(clk)=0.5*vddv rise=1 td=$tmins
  if tr1 ge $tmins
    let tfirst = tr2
  else
    let tfirst = tr3
  end
  let fp = (tfirst - $tmins)*1e6
  echo ramp $tr: first full period ends $&fp us after VDD reaches 3.0 V

  * find the release and early edges
  meas tran t06 when v(vdd)=0.6 rise=1
  meas tran trel when v(xosc.rst)=0.5*v(vdd) fall=1 td=t06
  meas tran vrel find v(vdd) at=trel
  let xclk = v(clk) - 0.5*v(vdd)
  let xph = v(xosc.ph) - 0.5*v(vdd)
  meas tran xclkmax max xclk from=t06 to=trel
  meas tran xphmax max xph from=t06 to=trel
  echo ramp $tr: rst opens at VDD = $&vrel V, CLK and ph at most $&xclkmax and $&xphmax V above VDD/2 before
  if (xclkmax > 0) | (xphmax > 0)
    let const.start_faults = const.start_faults + 1
  end
  if vrel < const.release_min
    let const.release_min = vrel
  end

  * the slow ramp gives its own figures; the others share the worst
  if $tr = $tslows
    let const.first_period_slow_ramp_us = fp
    let const.slow_ramp_first_period_pct = 100*((tr2 - tr1)/$tperv - 1)
  else
    if fp > const.first_period_ramps_us
      let const.first_period_ramps_us = fp
    end
  end
  destroy all
end

let release_vdd_v = const.release_min
echo "first_period_powerup_us = $fpa"
echo "first_period_late_ibias_us = $fpb"
echo "first_period_en_pulse_us = $fpc"
echo "first_period_dip_us = $fpe"
echo "first_period_ibias_loss_us = $fpf"
print first_period_ramps_us first_period_slow_ramp_us slow_ramp_first_period_pct
print release_vdd_v start_faults
.endc
.end

Derlo bias_ok trip points
* The bias bank, the control, the op-amp and the comparator, each bias output into its real
* input. IBIAS comes from a PMOS mirror on its own supply and ramps from 0 to 2.5 uA over 100 us,
* holds, steps to 4 uA and back, then ramps down, so a trip above 2.5 uA gives no figure at all.
.include benches/reference.spice
Xbias ibias en enb ib_opa ib_cmp bias_ok vddbias vss derlo_bias
Xctl en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
Xopa mid out out ib_opa ph phb enb vdd vss derlo_opamp
Xcmp low mid cmp ib_cmp enb vdd vss derlo_comp
Cout out 0 1p

* supply and EN
* Start from all zero with VDD ramping: the disabled blocks have no operating point that ngspice
* finds, and a failed one would silently become a transient one.
Vdd vdd 0 pwl(0 0 {tvdd} {vdd})
Vss vss 0 0
* The bank's own VDD pin feeds only bias_ok's branches (its mirrors sink from the pin and the
* outputs to vss), so Vbias reads bias_ok's own current.
Vbias vdd vddbias 0
Venin enin 0 pwl(0 {vdd*entied} 1u {vdd*entied} 1.01u {vdd})
Xen enin en vdd vss en_driver

* input levels: the follower at mid-rail, the comparator 0.1 VDD below its threshold
Vmid mids 0 {vdd/2}
Rmid mids mid 10k
Vlow lows 0 {0.4*vdd}
Rlow lows low 10k

* IBIAS from a PMOS mirror like the bench reference's, on its own supply
* Vib carries the pin's current alone. The ramps are slow because Rd's 11.5 MOhm line and the
* gate line charge slowly: against a 400 us ramp this one reads the rise 7 to 12% high and the
* fall 7 to 11% low (tt, ss_cold and ss_hot at 3.3 V). The 4 uA step sits between the ramps.
Vib vib 0 pwl(0 0 {tvdd} {vdd})
Esup sup 0 vib 0 1
Iref rg 0 pwl(0 0 5u 0 {5u + ramp} {ipeak*ion} {10u + ramp} {ipeak*ion} {11u + ramp} {inom*ion}
+ {30u + ramp} {inom*ion} {31u + ramp} {ipeak*ion} {35u + ramp} {ipeak*ion} {35u + 2*ramp} 0)
Xrd rg rg sup sup sg13_hv_pmos w=2u l=4u
Xro ibias rg vib vib sg13_hv_pmos w=2u l=4u
Cibias ibias 0 1p
.param ramp=100u ipeak=2.5u inom=4u tvdd=200n ion=1 entied=0
.csparam ramp={ramp}
.csparam vddv={vdd}

.control
save v(bias_ok) i(vib) i(vdd) i(vbias)
let tstop = 37u + 2*ramp
tran 50n $&tstop 0 200n uic

* check the levels before the ramp and at its top
meas tran ok_before avg v(bias_ok) from=3u to=5u
let ttop = 5u + ramp
let tdown = 10u + ramp
meas tran ok_top avg v(bias_ok) from=$&ttop to=$&tdown
let ok_before_v = ok_before
let ok_top_v = ok_top
print ok_before_v ok_top_v
let levels_bad = 0
if ok_before > 0.1*vddv
  echo bias_ok is not low with EN high and no IBIAS
  let levels_bad = 1
end
if ok_top < 0.9*vddv
  echo bias_ok is not high at 2.5 uA
  let levels_bad = 1
end

* read bias_ok's own current over the last 10 us at 4 uA
let tnom_a = 20u + ramp
let tnom_b = 30u + ramp
meas tran ok_nom avg v(bias_ok) from=$&tnom_a to=$&tnom_b
meas tran ibias_nom avg i(vib) from=$&tnom_a to=$&tnom_b
meas tran iok avg i(vbias) from=$&tnom_a to=$&tnom_b
let ibias_nom_ua = -1e6*ibias_nom
print ibias_nom_ua
if ok_nom < 0.9*vddv
  echo bias_ok is not high at 4 uA
  let levels_bad = 1
end

* read the pin current where bias_ok crosses mid-rail
let half = vddv/2
let tfall = 35u + ramp
meas tran iup find i(vib) when v(bias_ok)=$&half rise=1 td=5u
meas tran idown find i(vib) when v(bias_ok)=$&half fall=1 td=$&tfall
meas tran idd_top avg i(vdd) from=$&ttop to=$&tdown
let idd_top_ua = -1e6*idd_top
print idd_top_ua
if levels_bad = 0
  let ok_idd_ua = 1e6*iok
  let trip_rise_ua = -1e6*iup
  let trip_fall_ua = -1e6*idown
  let hysteresis_pct = 100*(1 - trip_fall_ua/trip_rise_ua)
  print ok_idd_ua trip_rise_ua trip_fall_ua hysteresis_pct
end
destroy all

* power up with EN tied to VDD and no IBIAS
* bias_ok must read low from the first volt of VDD, on a fast ramp as on a slow one. Any time it
* spends above half the instantaneous VDD counts as a fault.
alterparam entied = 1
alterparam ion = 0
setplot const
let bias_ok_powerup_faults = 0
foreach tr 1u 100u
  alterparam tvdd = $tr
  reset
  save v(bias_ok) v(vdd)
  let tend_p = $tr + 20u
  tran 20n $&tend_p 0 20n uic
  meas tran t06 when v(vdd)=0.6 rise=1
  let xok = v(bias_ok) - 0.5*v(vdd)
  meas tran xokmax max xok from=t06 to=$&tend_p
  echo ramp $tr: bias_ok at most $&xokmax V above VDD/2
  if xokmax > 0
    let const.bias_ok_powerup_faults = const.bias_ok_powerup_faults + 1
  end
  destroy all
end
print bias_ok_powerup_faults
.endc
.end

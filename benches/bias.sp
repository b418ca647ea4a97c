Derlo bias_ok trip points
* The bias bank, the control, the op-amp and the comparator, each bias output into its real
* input. IBIAS comes from a PMOS mirror on its own supply and ramps from 0 to 2.5 uA over 100 us,
* holds, then ramps back down, so a trip above 2.5 uA gives no figure at all.
Xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
Xctl en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
Xopa mid out out ib_opa ph phb enb vdd vss derlo_opamp
Xcmp low mid cmp ib_cmp enb vdd vss derlo_comp
Cout out 0 1p

* supply and EN
* Start from all zero with VDD ramping: the disabled blocks have no operating point that ngspice
* finds, and a failed one would silently become a transient one.
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* input levels: the follower at mid-rail, the comparator 0.1 VDD below its threshold
Vmid mids 0 {vdd/2}
Rmid mids mid 10k
Vlow lows 0 {0.4*vdd}
Rlow lows low 10k

* IBIAS from a PMOS mirror like the bench reference's, on its own supply
* Vib carries the pin's current alone. The ramps are slow because the gate line charges and the
* detector's load current is small: at ss_cold a 20 us ramp read the rise 13% high and the fall
* 41% low against a 300 us one, and this 100 us ramp reads them 1.6% high and 6.5% low.
Vib vib 0 pwl(0 0 200n {vdd})
Esup sup 0 vib 0 1
Iref rg 0 pwl(0 0 5u 0 {5u + ramp} {ipeak} {10u + ramp} {ipeak} {10u + 2*ramp} 0)
Xrd rg rg sup sup sg13_hv_pmos w=2u l=4u
Xro ibias rg vib vib sg13_hv_pmos w=2u l=4u
Cibias ibias 0 1p
.param ramp=100u ipeak=2.5u
.csparam ramp={ramp}
.csparam vddv={vdd}

.control
save v(bias_ok) i(vib) i(vdd)
let tstop = 12u + 2*ramp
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

* read the pin current where bias_ok crosses mid-rail
let half = vddv/2
meas tran iup find i(vib) when v(bias_ok)=$&half rise=1 td=5u
meas tran idown find i(vib) when v(bias_ok)=$&half fall=1 td=$&tdown
meas tran idd_top avg i(vdd) from=$&ttop to=$&tdown
let idd_top_ua = -1e6*idd_top
print idd_top_ua
if levels_bad = 0
  let trip_rise_ua = -1e6*iup
  let trip_fall_ua = -1e6*idown
  let hysteresis_pct = 100*(1 - trip_fall_ua/trip_rise_ua)
  print trip_rise_ua trip_fall_ua hysteresis_pct
end
.endc
.end

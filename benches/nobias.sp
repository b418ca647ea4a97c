Derlo enabled without IBIAS, and with IBIAS falling away
* EN rises at 1 us while the reference gives 0 A, so bias_ok stays low and the comparator has no
* bias. The levels and the VDD current are taken late in the run. Then 10 nA is pushed into z,
* out and tri_i in turn, and a node that moves more than 0.1 V under it counts as floating.
* A second run starts the oscillator at 4 uA and lets IBIAS fall slowly to zero. bias_ok must fall
* well before the comparator's missing-bias sense starts to drive u2, or the sense can hold cmp low
* while the integrator still runs.
.include blocks/osc.spice
.include benches/reference.spice
Xosc vdd vss ibias en clk tri derlo_osc

* supply and pins
* Start from all zero with VDD ramping: the unbiased blocks have no operating point that ngspice
* finds.
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
* EN from the bench's EN driver on its own copy of VDD, so that idd holds only the IP's current
Vdden vdden 0 pwl(0 0 200n {vdd})
Venin enin 0 pwl(0 0 1u 0 1.01u {vdd})
Xen enin en vdden vss en_driver
Cclk clk 0 1p
Ctri tri 0 3p

* IBIAS from a PMOS mirror like the bench reference's, on its own supply
* Vib carries the pin's current alone. With fall = 0 it gives 0 A throughout. With fall = 1 it
* gives 4 uA, holds until the oscillator has started, drops to 1.2 uA and then falls to zero at
* 0.02 uA per us, through both trips. bias_ok lags the ramp by a few microseconds, so its fall
* reads low by up to 0.1 uA, which only narrows the margin to the sense.
Vib vib 0 pwl(0 0 200n {vdd})
Esup sup 0 vib 0 1
Iref rg 0 pwl(0 0 200n 0 210n {4u*fall} {tslow} {4u*fall} {tslow + 5u} {1.2u*fall}
+ {tslow + 65u} 0)
Xrd rg rg sup sup sg13_hv_pmos w=2u l=4u
Xro ibias rg vib vib sg13_hv_pmos w=2u l=4u
Cibias ibias 0 1p
.param fall=0 tslow=30u

* float probes, one after the other
Ipz vdd xosc.xcmp.z pwl(0 0 {tprobe} 0 {tprobe + 10n} 10n {tprobe + 20u} 10n {tprobe + 20u + 10n} 0)
Ipout vdd xosc.cmp pwl(0 0 {tprobe + 40u} 0 {tprobe + 40u + 10n} 10n {tprobe + 60u} 10n
+ {tprobe + 60u + 10n} 0)
Iptri vdd xosc.tri_i pwl(0 0 {tprobe + 80u} 0 {tprobe + 80u + 10n} 10n)
.param tprobe=100u
.csparam vddv={vdd}

.control
save i(vdd) v(xosc.bias_ok) v(xosc.ph) v(xosc.rst) v(clk) v(xosc.tri_i) v(xosc.ref)
+ v(xosc.ib_cmp) v(xosc.xcmp.nb) v(xosc.xcmp.tn) v(xosc.xcmp.tp) v(xosc.xcmp.x1) v(xosc.xcmp.x2)
+ v(xosc.xcmp.y1) v(xosc.xcmp.y2) v(xosc.xcmp.t2) v(xosc.xcmp.u1) v(xosc.xcmp.u2) v(xosc.xcmp.w)
+ v(xosc.xcmp.z) v(xosc.xcmp.zb) v(xosc.cmp) v(xosc.xcmp.q)
tran 20n 200u 0 200n uic

* take the current and the levels before the probes
meas tran idd avg i(vdd) from=90u to=100u
let nobias_idd_ua = -1e6*idd
print nobias_idd_ua
foreach node xosc.bias_ok xosc.rst xosc.ph clk xosc.tri_i xosc.ref xosc.ib_cmp xosc.xcmp.nb xosc.xcmp.tn xosc.xcmp.tp xosc.xcmp.x1 xosc.xcmp.x2 xosc.xcmp.y1 xosc.xcmp.y2 xosc.xcmp.t2 xosc.xcmp.u1 xosc.xcmp.u2 xosc.xcmp.w xosc.xcmp.z xosc.xcmp.zb xosc.cmp xosc.xcmp.q
  meas tran level avg v($node) from=95u to=100u
  let level_mv = 1e3*level
  echo node $node at $&level_mv mV
end

* check the logic levels that the control relies on
meas tran vok avg v(xosc.bias_ok) from=95u to=100u
meas tran vcmp avg v(xosc.cmp) from=95u to=100u
meas tran vz avg v(xosc.xcmp.z) from=95u to=100u
meas tran vclk avg v(clk) from=95u to=100u
let nbad = 0
if vok > 0.1*vddv
  echo bias_ok is not low
  let nbad = nbad + 1
end
if vclk > 0.1*vddv
  echo CLK is not low
  let nbad = nbad + 1
end
if vcmp > 0.1*vddv
  echo cmp is not low
  let nbad = nbad + 1
end
if (vz > 0.1*vddv) & (vz < 0.9*vddv)
  echo z sits between the rails
  let nbad = nbad + 1
end

* push each probed node and see it move
meas tran z0 avg v(xosc.xcmp.z) from=95u to=100u
meas tran z1 avg v(xosc.xcmp.z) from=115u to=120u
meas tran c0 avg v(xosc.cmp) from=135u to=140u
meas tran c1 avg v(xosc.cmp) from=155u to=160u
meas tran t0 avg v(xosc.tri_i) from=175u to=180u
meas tran t1 avg v(xosc.tri_i) from=195u to=200u
let z_move_mv = 1e3*(z1 - z0)
let cmp_move_mv = 1e3*(c1 - c0)
let tri_move_mv = 1e3*(t1 - t0)
echo z moves $&z_move_mv mV, cmp $&cmp_move_mv mV, tri_i $&tri_move_mv mV under 10 nA
if abs(z_move_mv) > 100
  echo z floats
  let nbad = nbad + 1
end
if abs(cmp_move_mv) > 100
  echo cmp floats
  let nbad = nbad + 1
end
if abs(tri_move_mv) > 100
  echo tri_i floats
  let nbad = nbad + 1
end
let nobias_faults = nbad
print nobias_faults

* falling IBIAS, probes off
destroy all
alterparam fall = 1
alterparam tprobe = 1
reset
save i(vib) v(xosc.bias_ok) @n.xosc.xcmp.xcq.nsg13_hv_nmos[ids]
* Hold the step to 10 ns, as the osc bench does: at 200 ns the run stopped at ff_cold and 3.0 V
* with 'timestep too small' on the IBIAS node, 1.2 us after EN.
tran 20n 100u 0 10n uic

* read the pin current where bias_ok falls and where the sense's follower Xcq first passes 1 nA
* The follower only conducts while u2 is low, so its first 1 nA marks where the sense starts to
* act. A crossing that is never reached keeps its zero, and the order counts as wrong.
let half = vddv/2
let idown = 0
let ion = 0
meas tran idown find i(vib) when v(xosc.bias_ok)=$&half fall=1 td=30u
meas tran tsense when @n.xosc.xcmp.xcq.nsg13_hv_nmos[ids]=1n rise=1 td=30u
meas tran ion find i(vib) at=$&tsense
let ok_fall_ua = -1e6*idown
let sense_on_ua = -1e6*ion
print ok_fall_ua sense_on_ua
let bias_loss_order = 1
let sense_share_pct = 100
if (ok_fall_ua > 0) & (sense_on_ua > 0)
  let sense_share_pct = 100*sense_on_ua/ok_fall_ua
  if sense_on_ua < ok_fall_ua
    let bias_loss_order = 0
  end
end
print bias_loss_order sense_share_pct
.endc
.end

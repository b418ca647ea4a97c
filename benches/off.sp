Derlo disabled current
* EN is held low while VDD ramps up, and the currents are averaged late in the transient, because
* the disabled oscillator has no operating point that ngspice finds (Derlo design notes,
* "Benches"). Then 10 nA is pushed into each watched node, and a node that moves more than
* 0.1 V under it (over 10 MOhm to a rail) counts as floating. off_total_ua is printed only when
* no watched node floats and CLK is low.
.include blocks/osc.spice
.include benches/reference.spice
Xosc vdd vss ibias en clk tri derlo_osc

* supply and pins
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
* EN held low by a gate on VDD through 1 kOhm (DR-36)
* The gate has its own copy of the supply, so that its leakage stays out of the IP's current.
Vdden vdden 0 pwl(0 0 200n {vdd})
Venin enin 0 0
Xen enin en vdden vss en_driver
Cclk clk 0 1p
Ctri tri 0 3p

* IBIAS from the bench reference on its own supply
* Vib carries the pin's current alone.
Vib vib 0 pwl(0 0 200n {vdd})
Xref ibias vib vss ibias_reference
Cibias ibias 0 1p

* float probes, off until the currents are taken
Iptri 0 xosc.tri_i pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
Iptpin 0 tri pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
Ipsum 0 xosc.sum pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
Ipvg 0 xosc.vg pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
Ipref 0 xosc.ref pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
Ipph 0 xosc.ph pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
Ipclk 0 clk pwl(0 0 {tkick} 0 {tkick + 10n} 10n)
.param tkick=160u
.csparam vddv={vdd}

.control
save i(vdd) i(vib) v(ibias) v(clk) v(tri) v(xosc.tri_i) v(xosc.sum) v(xosc.vg) v(xosc.ref) v(xosc.ph)
* Some inner nodes, held only by leakage, charge for milliseconds: the VDD current at tt falls
* from 0.28 nA at 160 us to 0.08 nA at 5 ms. The figure at 150 to 160 us bounds it from above.
tran 10n 200u 0 1u uic

* take the currents before the probes
meas tran idd avg i(vdd) from=150u to=160u
meas tran iib avg i(vib) from=150u to=160u
meas tran idd_early avg i(vdd) from=140u to=150u
meas tran vpin avg v(ibias) from=150u to=160u
let off_idd_ua = -1e6*idd
let off_ibias_ua = -1e6*iib
let total_ua = off_idd_ua + off_ibias_ua
let off_idd_na = 1e3*off_idd_ua
let drift_pct = 100*abs(idd - idd_early)/abs(idd)
let vpin_mv = 1e3*vpin
print off_idd_ua off_idd_na off_ibias_ua
echo IBIAS pin at $&vpin_mv mV, VDD current moved $&drift_pct % from 140-150 us to 150-160 us

* check every watched node
let nfloat = 0
foreach node tri xosc.tri_i xosc.sum xosc.vg xosc.ref xosc.ph clk
  meas tran vbefore avg v($node) from=155u to=160u
  meas tran vafter avg v($node) from=195u to=200u
  let move_mv = 1e3*(vafter - vbefore)
  let before_mv = 1e3*vbefore
  if abs(move_mv) > 100
    let nfloat = nfloat + 1
    echo node $node floats: $&before_mv mV, moves $&move_mv mV under 10 nA
  else
    echo node $node held: $&before_mv mV, moves $&move_mv mV under 10 nA
  end
end
meas tran vclk avg v(clk) from=155u to=160u
let clk_mv = 1e3*vclk
echo CLK at $&clk_mv mV
if vclk > 0.1*vddv
  echo CLK is not held low
  let nfloat = nfloat + 1
end
let off_floating_nodes = nfloat
print off_floating_nodes

* report the total only for a sound disabled state
if nfloat = 0
  let off_total_ua = total_ua
  print off_total_ua
else
  echo the disabled state is not sound, no off_total_ua from this bench
end
.endc
.end

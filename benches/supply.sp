Derlo period against the supply
* derlo_osc at VDD = 3.0, 3.3 and 3.6 V at this corner's process and temperature. Each point starts
* from EN low (EN rises at 1 us) and writes its own file, supply_<vdd>.txt, after the files of
* earlier runs are removed, so that no point can report another's period (DR-7). The post script
* tools/osc_extract.py prints period_change_pct = 100*(Tmax - Tmin)/T(3.3 V).
.include blocks/osc.spice
.include benches/reference.spice
Xosc vdd vss ibias en clk tri derlo_osc

* supply and pins
* Start from all zero with VDD ramping to the point's supply vsup, as in the osc bench.
.param vsup={vdd}
Vdd vdd 0 pwl(0 0 200n {vsup})
Vss vss 0 0
Xref ibias vdd vss ibias_reference
Cibias ibias 0 1p
* EN from a gate on VDD through 1 kOhm (DR-36)
Venin enin 0 pwl(0 0 1u 0 1.01u {vsup})
Xen enin en vdd vss en_driver
Cclk clk 0 1p
Ctri tri 0 3p

* the corner's R and C, for the run's length
XR 0 s1 vss ideal_r
Vs1 s1 0 1.65
XC s3 t3 ideal_c
Vs3 s3 0 1.65
Vt3 t3 0 pwl(0 0.825 0.4u 0.825 0.9u 2.475)

.control
shell rm -f supply_3.0.txt supply_3.3.txt supply_3.6.txt

* measure T = 2RC first
save i(vs1) i(vs3)
tran 2n 1u 0 5n uic
meas tran i1 avg i(vs1) from=0.5u to=0.9u
meas tran i3 avg i(vs3) from=0.5u to=0.85u
let tper = 2*(1.65/abs(i1))*(abs(i3)/(1.65/0.5u))

* run each supply to its third CLK rise with a third of a period spare, as the osc bench does
let tstop = 1u + 2.8*tper
set tstopv = "$&tstop"
set wr_singlescale
set wr_vecnames
foreach v 3.0 3.3 3.6
  alterparam vsup = $v
  reset
  save v(clk) v(en)
  tran 2n $tstopv 0 10n uic
  wrdata supply_{$v}.txt v(clk) v(en)
  destroy all
end
.endc
.end

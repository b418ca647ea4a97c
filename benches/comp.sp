Derlo comparator: offset at each threshold and hysteresis

* comparator, biased as in the oscillator
Xcmp inp ref out ib enb vdd vss derlo_comp
Ib ib vss 2u
Venb enb 0 0

* load with the next stage, the control's NAND on cmp (its other input held high)
Xlpa phn out vdd vdd sg13_hv_pmos w=2u l=0.4u
Xlpb phn vdd vdd vdd sg13_hv_pmos w=1u l=0.4u
Xlna phn out nm vss sg13_hv_nmos w=2u l=0.45u
Xlnb nm vdd vss vss sg13_hv_nmos w=2u l=0.45u

* ref through the tap's own resistance (three ladder units) and its 2 pF
Vtap tap 0 pwl(0 {0.75*vdd} 82u {0.75*vdd} 82.1u {0.25*vdd})
XRa tap ra vss rhigh w=1u l=91.2u
XRb ra rb vss rhigh w=1u l=91.2u
XRc rb ref vss rhigh w=1u l=91.2u
XCref ref vss cap_cmim w=36.5u l=36.5u

* triangle ramps at 2 mV/us through each threshold in the oscillator's direction, then back.
* The tap's settling after the step (about 10 time constants at ss_cold) ends before 100 us.
Vtri tri 0 pwl(0 {0.75*vdd-0.04} 2u {0.75*vdd-0.04} 42u {0.75*vdd+0.04} 82u {0.75*vdd-0.04}
+ 84u {0.25*vdd+0.04} 100u {0.25*vdd+0.04} 140u {0.25*vdd-0.04} 180u {0.25*vdd+0.04})
XRi tri inp vss rppd w=1u l=4u

Vdd vdd 0 {vdd}
Vss vss 0 0
.csparam vddv={vdd}

.control
save v(inp) v(out) v(ref)
tran 20n 180u 0 50n

* find each trip inside its own ramp, so a trip outside the window fails the measure
meas tran vhi_up find v(inp) when v(out)=0.5*vddv rise=1 from=2u to=42u
meas tran vhi_dn find v(inp) when v(out)=0.5*vddv fall=1 from=42u to=82u
meas tran vlo_dn find v(inp) when v(out)=0.5*vddv fall=1 from=100u to=140u
meas tran vlo_up find v(inp) when v(out)=0.5*vddv rise=1 from=140u to=180u

* report offsets against the tap voltages, in mV
let vos_hi_mv = 1e3*(vhi_up - 0.75*vddv)
let vos_lo_mv = 1e3*(vlo_dn - 0.25*vddv)
let vos_diff_mv = vos_hi_mv - vos_lo_mv
let hyst_hi_mv = 1e3*(vhi_up - vhi_dn)
let hyst_lo_mv = 1e3*(vlo_up - vlo_dn)
let hyst_mv = max(abs(hyst_hi_mv), abs(hyst_lo_mv))
print hyst_hi_mv hyst_lo_mv
print vos_hi_mv vos_lo_mv vos_diff_mv hyst_mv
.endc
.end

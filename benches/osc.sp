Derlo oscillator at one corner
* EN rises at 1 us and the run stops one settled period after the first full one. IBIAS comes
* from a PMOS mirror whose output device is on VDD, so idd counts it. CLK carries 1 pF and TRI
* 2 pF plus 1 pF of pad (DR-9). The deck writes osc_ideal.txt and osc_wave.txt for
* tools/osc_extract.py.
.include blocks/osc.spice
.include benches/reference.spice
Xosc vdd vss ibias en clk tri derlo_osc

* supply and pins
* Start from all zero with VDD ramping: the disabled oscillator has no operating point that
* ngspice finds (Derlo design notes, "Benches").
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
.param iref=4u
Xref ibias vdd vss ibias_reference iref={iref}
Cibias ibias 0 1p
* EN from a gate on VDD through 1 kOhm (DR-36)
* The gate has its own copy of the supply, so that idd holds only the IP and IBIAS.
Vdden vdden 0 pwl(0 0 200n {vdd})
Venin enin 0 pwl(0 0 1u 0 1.01u {vdd})
Xen enin en vdden vss en_driver
Cclk clk 0 1p
Ctri tri 0 3p

* ideal R, VDD/2 across it with the drive end at VDD (from its own source, so that idd leaves it
* out) and at VSS
Vr1 r1 0 {vdd}
XR1 r1 s1 vss ideal_r
Vs1 s1 0 {vdd/2}
XR2 0 s2 vss ideal_r
Vs2 s2 0 {vdd/2}

* ideal C, top plate at VDD/2, bottom plate ramped from 0.25 to 0.75 VDD in 0.5 us
XC3 s3 t3 ideal_c
Vs3 s3 0 {vdd/2}
Vt3 t3 0 pwl(0 {vdd/4} 0.4u {vdd/4} 0.9u {0.75*vdd})
.csparam vddv={vdd}

.control
* measure R and C before EN rises
save i(vs1) i(vs2) i(vs3)
tran 2n 1u 0 5n uic
meas tran i1 avg i(vs1) from=0.5u to=0.9u
meas tran i2 avg i(vs2) from=0.5u to=0.9u
meas tran i3 avg i(vs3) from=0.5u to=0.85u
let r_ohm = ((vddv/2)/abs(i1) + (vddv/2)/abs(i2))/2
let c_f = abs(i3)/(0.5*vddv/0.5u)
set rv = "$&r_ohm"
set cv = "$&c_f"
echo r_ohm = $rv > osc_ideal.txt
echo c_f = $cv >> osc_ideal.txt
echo vdd_v = $&vddv >> osc_ideal.txt
let r_kohm = r_ohm/1k
let c_pf = c_f*1e12
print r_kohm c_pf

* run to the third CLK rise with room to spare
* The first rise comes T/4 after release and the third 2.25 T after it; the settling time before
* release is at most 0.2 T (ss_hot_lowrc), so 2.8 T after EN leaves a third of a period spare.
* The period after the second rise is settled: at tt the one after it differs by 0.001%
* (design notes, "CI time").
let tstop = 1u + 2.8*2*r_ohm*c_f
let tstop_us = tstop*1e6
print tstop_us
set tstopv = "$&tstop"
destroy all
save v(clk) v(en) v(xosc.sum) v(xosc.vg) i(vdd)
save v(xosc.tri_i) v(xosc.xlad.tap75) v(xosc.xlad.tap25) v(xosc.cmp) v(xosc.drv)
* A 10 ns step limit gives the figures of a 5 ns one (design notes, "CI time").
tran 2n $tstopv 0 10n uic

* time both turns of the settled period, at the second CLK rise and the fall after it
* t_loop runs from the straight ramp of tri_i meeting the active tap to drv at mid-swing, so it
* holds the comparator's hysteresis, its kickback into the tap and its offset at that threshold
* (DR-2, DR-10); t_comp ends at cmp's mid-swing. The crossing is extrapolated from the ramp 400
* and 200 ns before the CLK edge, against the tap at 200 ns, because a comparator offset of either
* sign can turn tri_i before it meets the tap or long after it.
let tper = 2*$rv*$cv
meas tran tclk2 when v(clk)=0.5*vddv rise=2
meas tran tclkf when v(clk)=0.5*vddv fall=1 td=tclk2
let tua = tclk2 - 400n
let tub = tclk2 - 200n
let tda = tclkf - 400n
let tdb = tclkf - 200n
set tuav = "$&tua"
set tubv = "$&tub"
set tdav = "$&tda"
set tdbv = "$&tdb"
meas tran vua find v(xosc.tri_i) at=$tuav
meas tran vub find v(xosc.tri_i) at=$tubv
meas tran tapu find v(xosc.xlad.tap75) at=$tubv
meas tran vda find v(xosc.tri_i) at=$tdav
meas tran vdb find v(xosc.tri_i) at=$tdbv
meas tran tapd find v(xosc.xlad.tap25) at=$tdbv
let tcu = tub + (tapu - vub)*(tub - tua)/(vub - vua)
let tcd = tdb + (tapd - vdb)*(tdb - tda)/(vdb - vda)
meas tran tmu when v(xosc.cmp)=0.5*vddv rise=1 td=$tubv
meas tran tmd when v(xosc.cmp)=0.5*vddv fall=1 td=$tdbv
meas tran tdu when v(xosc.drv)=0.5*vddv rise=1 td=$tubv
meas tran tdd when v(xosc.drv)=0.5*vddv fall=1 td=$tdbv
let t_up_ns = 1e9*(tdu - tcu)
let t_down_ns = 1e9*(tdd - tcd)
let t_comp_ns = 1e9*max(tmu - tcu, tmd - tcd)
let t_loop_ns = max(t_up_ns, t_down_ns)
let t_loop_share_pct = 100*4*t_loop_ns*1e-9/tper
print t_up_ns t_down_ns t_comp_ns t_loop_ns t_loop_share_pct

let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(clk) v(en) v(xosc.sum) v(xosc.vg) idd
.endc
.end

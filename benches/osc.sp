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
Ven en 0 pwl(0 0 1u 0 1.01u {vdd})
Cclk clk 0 1p
Ctri tri 0 3p

* ideal R: bare copies of derlo_rc's rhigh units, VDD/2 across them with the drive end at VDD
* (from its own source, so that idd leaves it out) and at VSS
Vr1 r1 0 {vdd}
XR1a r1  r1a vss rhigh w=1u l=84.45u
XR1b r1a r1b vss rhigh w=1u l=84.45u
XR1c r1b r1c vss rhigh w=1u l=84.45u
XR1d r1c s1  vss rhigh w=1u l=84.45u
Vs1 s1 0 {vdd/2}
XR2a 0   r2a vss rhigh w=1u l=84.45u
XR2b r2a r2b vss rhigh w=1u l=84.45u
XR2c r2b r2c vss rhigh w=1u l=84.45u
XR2d r2c s2  vss rhigh w=1u l=84.45u
Vs2 s2 0 {vdd/2}

* ideal C: bare copies of derlo_rc's cap_cmim units, top plate at VDD/2, bottom plate ramped
* from 0.25 to 0.75 VDD in 0.5 us
XC3a s3 t3 cap_cmim w=40.78u l=40.78u
XC3b s3 t3 cap_cmim w=40.78u l=40.78u
XC3c s3 t3 cap_cmim w=40.78u l=40.78u
XC3d s3 t3 cap_cmim w=40.78u l=40.78u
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
* A 10 ns step limit gives the figures of a 5 ns one (design notes, "CI time").
tran 2n $tstopv 0 10n uic
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(clk) v(en) v(xosc.sum) v(xosc.vg) idd
.endc
.end

Derlo model run: release time, R, C and Rz

* bias and control, started as in the oscillator
Xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
Xctl en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
.include benches/reference.spice
Xref ibias vdd vss ibias_reference
Cibias ibias 0 1p
Ropa ib_opa vdd 200k
Rcmp ib_cmp vdd 200k
Rcmpin cmp 0 10k
Cph ph 0 30f
Crst rst 0 40f

* supply, EN at 1 us
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
* EN from a gate on VDD through 1 kOhm (DR-36)
Venin enin 0 pwl(0 0 1u 0 1.01u {vdd})
Xen enin en vdd vss en_driver

* the corner's R, VDD/2 across each half as in the oscillator
Vr1 r1 0 {vdd}
XR1 r1 s1 vss ideal_r
Vs1 s1 0 {vdd/2}
XR2 0 s2 vss ideal_r
Vs2 s2 0 {vdd/2}

* the corner's C, bottom plate ramped from 0.25 to 0.75 VDD in 0.5 us
XC3 s3 t3 ideal_c
Vs3 s3 0 {vdd/2}
Vt3 t3 0 pwl(0 {vdd/4} 0.4u {vdd/4} 0.9u {0.75*vdd})

* the corner's Rz at its operating drop of a few mV
Vz1 z1 0 {vdd/2 + 10m}
XZ z1 z2 vss ideal_rz
Vz2 z2 0 {vdd/2}
.csparam vddv={vdd}

.control
save v(rst) v(en) i(vs1) i(vs2) i(vs3) i(vz2)
tran 2n 6u 0 5n uic

* read R, C and Rz
meas tran i1 avg i(vs1) from=0.5u to=0.9u
meas tran i2 avg i(vs2) from=0.5u to=0.9u
meas tran i3 avg i(vs3) from=0.5u to=0.85u
meas tran iz avg i(vz2) from=0.5u to=0.9u
let r_ohm = ((vddv/2)/abs(i1) + (vddv/2)/abs(i2))/2
let c_pf = 1e12*abs(i3)/(0.5*vddv/0.5u)
let rz_ohm = 10m/abs(iz)

* read the release of the integrator's reset after EN
meas tran trel when v(rst)=0.5*vddv fall=1 td=1.01u
let t_release_ns = 1e9*(trel - 1u)
print r_ohm c_pf rz_ohm t_release_ns
.endc
.end

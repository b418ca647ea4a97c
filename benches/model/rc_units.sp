Derlo model run: derlo_rc's own R and C

* derlo_rc as drawn, reset held off
* R is read with VDD/2 across it, drv at VDD and then at VSS as in the oscillator. C is read
* with drv and sum both at VDD/2, so that R carries nothing, while tri_i ramps from 0.25 to 0.75
* VDD. Rz lies in series with C and only delays the current by Rz*C.
Xrc drv sum tri_i tri rst vss derlo_rc
Ctri tri 0 3p
Vrst rst 0 0
Vss vss 0 0

* drive: VDD to 1 us, VSS to 2 us, then VDD/2
Vdrv drv 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 2u 0 2.01u {vdd/2})
Vsum sum 0 {vdd/2}

* triangle: parked at 0.25 VDD, then 0.5 VDD in 0.5 us
Vtri tri_i 0 pwl(0 {vdd/4} 2.2u {vdd/4} 2.7u {0.75*vdd})
.csparam vddv={vdd}

.control
save i(vsum)
tran 2n 2.8u 0 5n

* R from the two halves, C from the ramp's current
meas tran i_hi avg i(vsum) from=0.5u to=0.95u
meas tran i_lo avg i(vsum) from=1.5u to=1.95u
meas tran i_ramp avg i(vsum) from=2.35u to=2.65u
let r_kohm = 1e-3*((vddv/2)/abs(i_hi) + (vddv/2)/abs(i_lo))/2
let c_pf = 1e12*abs(i_ramp)/(0.5*vddv/0.5u)
print r_kohm c_pf
.endc
.end

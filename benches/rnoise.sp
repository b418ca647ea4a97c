Derlo resistor noise check
* The jitter estimate counts on the kit's resistors making thermal noise in .noise. One unit each
* of rhigh (R), rsil (Rz) and rppd (the TRI resistor) carries R's running current, VDD/2 over
* 500 kOhm, and its noise at 1 MHz is compared with 4kTR. A ratio near 1 means the model is not
* silent.

* one unit of each, as drawn in derlo_rc
Irh 0 rh dc {vdd/1meg} ac 1
XRh rh 0 0 rhigh w=1u l=84.45u
Irs 0 rs dc {vdd/1meg} ac 1
XRs rs 0 0 rsil w=0.5u l=26u
Irp 0 rp dc {vdd/1meg} ac 1
XRp rp 0 0 rppd w=1u l=77.8u
.csparam ibias={vdd/1meg}

.control
* read each resistance at its bias
op
let tk = $temp + 273.15
let r_rhigh = v(rh)/ibias
let r_rsil = v(rs)/ibias
let r_rppd = v(rp)/ibias
set tkv = "$&tk"
set rhv = "$&r_rhigh"
set rsv = "$&r_rsil"
set rpv = "$&r_rppd"

* compare each unit's noise with 4kTR
noise v(rh) irh lin 2 1meg 2meg
setplot previous
let noise_ratio_rhigh = onoise_spectrum[0]^2/(4*boltz*$tkv*$rhv)
print noise_ratio_rhigh
noise v(rs) irs lin 2 1meg 2meg
setplot previous
let noise_ratio_rsil = onoise_spectrum[0]^2/(4*boltz*$tkv*$rsv)
print noise_ratio_rsil
noise v(rp) irp lin 2 1meg 2meg
setplot previous
let noise_ratio_rppd = onoise_spectrum[0]^2/(4*boltz*$tkv*$rpv)
print noise_ratio_rppd
.endc
.end

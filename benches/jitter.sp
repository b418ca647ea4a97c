Derlo period jitter, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise at a DC operating point at each threshold, not a simulation of the running
* oscillator. The rnoise bench checks that the kit's resistors make thermal noise in .noise.
*
* The integrator is held by a servo with tri_i at one threshold and ph in the state that it has
* on the way there. Its noise at the comparator's input, tri_i less ref, holds R's current noise
* integrated on C and the noise of the op-amp, the bias bank, vg and the tap. A second comparator
* at the same threshold, between noiseless inputs, gives its own input-referred noise and its
* response to its class AB node z, where the decision is made.
*
* A crossing that comes late by dt turns the triangle S*dt beyond the threshold, so the next half
* period is late by dt as well. With half period tau = RC, the period from one upper crossing to
* the next is late by
*   (-d(0) + 2*d(tau) - d(2*tau) + c_hi(0) - 2*c_lo(tau) + c_hi(2*tau))/S,
* d the integrator's noise at the comparator's input and c the comparator's own. In power the
* weights are 16*sin(pi*f*tau)^4 on d, 4*cos(2*pi*f*tau)^2 on c_hi and 4 on c_lo. The first
* cancels slow noise and turns R's random walk into 4*k*T/C. c_hi and c_lo are taken as
* independent, which overstates their slow part. Above 2/tau each weight is replaced by its mean
* (6, 2 and 4), since the frequency grid cannot follow it there. Each spectrum is weighted by the
* comparator's response to z, normalised to its DC gain, and integrated from 100 Hz, because
* noise slower than about a thousand periods is frequency wander rather than period jitter.

* integrator as it runs, with the bias bank and the comparator on tri_i and ref
Xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
Xop vg sum tri_i ib_opa ph phb enb vdd vss derlo_opamp
Xrc drv sum tri_i tri rst vss derlo_rc
Xld ph phb enb vg ref drv vdd vss derlo_ladder
Xcm tri_i ref cmp ib_cmp enb vdd vss derlo_comp
Ctri tri 0 3p
.include benches/reference.spice
Xref ibias vdd vss ibias_reference

* supplies and static control
Vdd vdd 0 {vdd}
Vss vss 0 0
* EN held high by a gate on VDD through 1 kOhm (DR-36)
Xen vdd en vdd vss en_driver
Venb enb 0 0
Vrst rst 0 0
Vph ph 0 0
Vphb phb 0 {vdd}

* DC-only servo, open above a few Hz
.include benches/servo.spice
Xsv tri_i sum servo_shift
* test current into sum, the integrator run's input: tri_i/Iinj = 1/(j*2*pi*f*C) gives C
Iinj 0 sum dc 0 ac 1

* second comparator, inputs through noiseless copies of the triangle's and the tap's impedance
Xcn cin cref cno ibn enb vdd vss derlo_comp
Ibn ibn vss 2u
Vcp cp 0 dc 0 ac 1
Rcp cp cin 1.5k noisy=0
Vcr cr 0 dc 0
Rcr cr cref 405k noisy=0
Ccr cref 0 2p

* load it with the control's NAND, as the comp bench does
Xlpa phn cno vdd vdd sg13_hv_pmos w=2u l=0.4u
Xlpb phn vdd vdd vdd sg13_hv_pmos w=1u l=0.4u
Xlna phn cno nm vss sg13_hv_nmos w=2u l=0.45u
Xlnb nm vdd vss vss sg13_hv_nmos w=2u l=0.45u

* the corner's R, from the shared reference of derlo_rc's units, with VDD/2 across it
Vr1 r1 0 {vdd}
XR1 r1 s1 vss ideal_r
Vs1 s1 0 {vdd/2}
XR2 0 s2 vss ideal_r
Vs2 s2 0 {vdd/2}
.csparam vddv={vdd}

* sentinel for the operating points
Xsen sen servo_sentinel

.control
* Take the loop bench's default pivots and 1 TOhm shunts: derlo_ladder has no operating point at
* ss_cold without them (Derlo design notes, "Benches"). ngspice's shunts add no noise.
option pivrel=1e-3 pivtol=1e-13 rshunt=1e12
set bad = 0
set servo_off = 0
set errmax = 0
set servo_node = tri_i
set servo_early
let tk = $temp + 273.15
set tkv = "$&tk"
set var_int = 0

* Vectors belong to the plot that was current when they were made, so every value that must
* outlive its plot is kept in a variable.
foreach phs 0 1
  * set the drive state and the threshold
  if $phs = 0
    set side = upper
    let level = 0.75*vddv
    alter vph dc = 0
    let phbv = vddv
    alter vphb dc = $&phbv
  else
    set side = lower
    let level = 0.25*vddv
    let phv = vddv
    alter vph dc = $&phv
    alter vphb dc = 0
  end
  set target = "$&level"
  alter vcr dc = $target
  alter vcp dc = $target
  * Start the lower level 8 mV up. With ph high the feedforward's static share holds sum about
  * 8 mV under VDD/2 (vos bench), and a second operating point costs 5 to 15 s.
  setplot const
  let servo_target = $target
  let servo_level = $target - vddv/2 + 8m*$phs
  set servo_where = "the $side threshold"

  * hold tri_i at the threshold, moving the level source only while it is over 5 mV away
.include benches/servo_hold.spice

  * read R and check that the comparator works in its linear range
  let r_ohm = ((vddv/2)/abs(i(vs1)) + (vddv/2)/abs(i(vs2)))/2
  set rv = "$&r_ohm"
  let zfrac = v(xcn.z)/vddv
  let err_mv = 1e3*servo_err
  echo $side threshold: tri_i within $&err_mv mV, comparator node z at $&zfrac of VDD
  if abs(zfrac - 0.5) > 0.4
    echo ERROR: the comparator is not in its linear range at the tap voltage
    set bad = 1
  end

  * comparator noise and its response to z
  set p0 = "$curplot"
  noise v(xcn.z) vcp dec 30 100 1g
  strcmp same "$curplot" "$p0"
  if $same = 0
    echo ERROR: comparator noise failed at the $side threshold
    set bad = 1
  end
  setplot previous
  set cplot = "$curplot"
  let gain = onoise_spectrum/inoise_spectrum
  let hsq = (gain/gain[0])^2
  let sc = onoise_spectrum^2/gain[0]^2
  let vc = integ(sc)
  let vc_uv = 1e6*sqrt(vc[length(vc) - 1])
  let a0 = gain[0]
  set vcuv = "$&vc_uv"
  echo comparator at the $side threshold: $vcuv uV rms at its input, DC gain to z $&a0

  * integrator noise at the comparator's input, and C from its transfer at 10 kHz
  set p0 = "$curplot"
  noise v(tri_i, ref) iinj dec 30 100 1g
  strcmp same "$curplot" "$p0"
  if $same = 0
    echo ERROR: integrator noise failed at the $side threshold
    set bad = 1
  end
  setplot previous
  * point 60 of 30 a decade from 100 Hz is 10 kHz
  let c_f = inoise_spectrum[60]/(onoise_spectrum[60]*2*pi*frequency[60])
  let tau = $rv*c_f
  let slope = vddv/(2*tau)
  set tauv = "$&tau"
  set slopev = "$&slope"
  let fr = frequency
  let fbw = fr gt 2/tau
  let wsin = (1 - fbw)*16*sin(pi*fr*tau)^4 + fbw*6
  let wcos = (1 - fbw)*4*cos(2*pi*fr*tau)^2 + fbw*2
  let sd = onoise_spectrum^2*{$cplot}.hsq
  let vd = integ(sd*wsin)
  let vd_end = vd[length(vd) - 1]
  let vi = $var_int + 0.5*vd_end
  set var_int = "$&vi"
  let vcw = integ({$cplot}.sc*wcos)
  let vcf = integ({$cplot}.sc*4)
  let vcw_end = vcw[length(vcw) - 1]
  let vcf_end = vcf[length(vcf) - 1]
  set var_c_{$side} = "$&vcw_end"
  set var_c_{$side}_flat = "$&vcf_end"
  let r_kohm = $rv/1k
  let c_pf = c_f*1e12
  let slope_vus = slope*1e-6
  let vd_uv = 1e6*sqrt(vd_end)
  let crossing_ps = 1e12*$vcuv*1e-6/slope
  echo integrator at the $side threshold: $&vd_uv uV rms over a period, weighted
  echo R $&r_kohm kOhm, C $&c_pf pF, slope $&slope_vus V/us, one crossing $&crossing_ps ps rms from the comparator

  * check the weighting on R's own random walk, whose answer is 4kT/C
  let swalk = 4*boltz*$tkv/$rv/(2*pi*fr*c_f)^2
  let vw = integ(swalk*wsin)
  let walk_ratio = vw[length(vw) - 1]/(4*boltz*$tkv/c_f)
  echo weighting check: the random walk of R gives $&walk_ratio of 4kT/C
  if abs(walk_ratio - 1) > 0.05
    echo ERROR: the frequency grid does not resolve the weights
    set bad = 1
  end
  let walk_var = 4*boltz*$tkv/c_f
  set walkv = "$&walk_var"
end

* report the worse of the periods between upper crossings and between lower ones
if $bad = 0
  let errmv = $errmax*1000
  echo "level_err_mv = $&errmv"
  if $servo_off = 1
    echo no jitter figure from this bench because tri_i was not held at a threshold
  else
    let var_c = max($var_c_upper + $var_c_lower_flat, $var_c_lower + $var_c_upper_flat)
    let jit_r_only_ps = 1e12*sqrt($walkv)/$slopev
    let jit_integrator_ps = 1e12*sqrt($var_int)/$slopev
    let jit_comp_ps = 1e12*sqrt(var_c)/$slopev
    let jitter_ps = 1e12*sqrt($var_int + var_c)/$slopev
    let jitter_ppm = 1e6*sqrt($var_int + var_c)/$slopev/(2*$tauv)
    print jit_r_only_ps jit_integrator_ps jit_comp_ps jitter_ps jitter_ppm
  end
end
.endc
.end

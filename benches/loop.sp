Derlo integrator loop phase margin

* integrator as it runs in the oscillator
* The op-amp with derlo_rc, the real ladder's vg (the second review's case 2), the comparator on
* tri_i and 3 pF on TRI (DR-9). Points: tri_i at 0.25, 0.5 and 0.75 VDD with ph low and high.
Xop vg sum opo ib ph phb enb vdd vss derlo_opamp
Xrc drv sum tri_i tri rst vss derlo_rc
Xld ph phb enb vg ref drv vdd vss derlo_ladder
Xcm tri_i ref cmp ibc enb vdd vss derlo_comp
Ctri tri 0 3p
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib ib vss 2u
Ibc ibc vss 2u
Venb enb 0 0
Vrst rst 0 0
Vph ph 0 0
Vphb phb 0 {vdd}
* two-injection (Tian) probe at the op-amp's output
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(opo)/v(tri_i) under voltage injection, Ti = i_d/(1 - i_d)
* under current injection; the margin is taken at the last downward 0 dB crossing (DR-7).
Vi tri_i opo dc 0 ac 0
Ii 0 tri_i dc 0 ac 0
* DC-only servo
* The integrator has no DC feedback, so the servo holds tri_i at each level. The largest level
* error is a figure of its own (row loop_level), and pm_min_deg is left unprinted when it passes
* 5 mV. A failed op or ac, or a point with no crossing, voids the run.
.include benches/servo.spice
Xsv tri_i sum servo_shift
Xsen sen servo_sentinel

.csparam vddv={vdd}
.control
* DC and AC here take ngspice's default pivot thresholds (the sign-off options' stricter ones are
* for the oscillator's transients) and a 1 TOhm shunt from every node to ground: at ss_cold
* ngspice finds no operating point for derlo_ladder alone (Newton and every stepping method
* fail), and with the shunt it does. 1 TOhm is about a millionth of the ladder's resistance and
* far below any node's admittance at the crossover; it moves the margin by at most 0.16 deg
* (Derlo design notes, "Benches").
option pivrel=1e-3 pivtol=1e-13 rshunt=1e12
set pmleast = 1000
set bad = 0
set servo_off = 0
set errmax = 0
set servo_node = tri_i
foreach phs 0 1
  if $phs = 0
    alter vph dc = 0
    let phbv = vddv
    alter vphb dc = $&phbv
  else
    let phv = vddv
    alter vph dc = $&phv
    alter vphb dc = 0
  end
  foreach fr 0.25 0.5 0.75
    set pmv = none
    let servo_target = $fr*vddv
    let servo_level = servo_target - vddv/2
    set servo_where = "ph=$phs level $fr VDD"

    * hold tri_i at the level
.include benches/servo_hold.spice

    alter vi acmag = 1
    alter ii acmag = 0
    set p0 = "$curplot"
    ac dec 40 1k 1g
    strcmp same "$curplot" "$p0"
    if $same = 0
      echo ERROR: ac analysis failed at ph=$phs level $fr VDD
      set bad = 1
    end
    let tv = -v(opo)/v(tri_i)
    set vplot = $curplot
    alter vi acmag = 0
    alter ii acmag = 1
    set p0 = "$curplot"
    ac dec 40 1k 1g
    strcmp same "$curplot" "$p0"
    if $same = 0
      echo ERROR: ac analysis failed at ph=$phs level $fr VDD
      set bad = 1
    end
    let idr = i(vi)
    let ti = idr/(1 - idr)
    let tvv = {$vplot}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let pm = -1000
    meas ac fc when tdb=0 fall=last
    meas ac phc find tph when tdb=0 fall=last
    let pm = 180 + phc
    if pm < -900
      echo ERROR: no 0 dB crossing measured at ph=$phs level $fr VDD
      set bad = 1
    end
    set pmv = "$&pm"
    set fcv = "$&fc"
    echo point ph=$phs level $fr VDD: phase margin $pmv deg at $fcv Hz, level held within $servo_errv V

    * keep the loop gain for the datasheet's plot
    set wr_singlescale
    set wr_vecnames
    wrdata loop_ph{$phs}_{$fr}.txt tdb tph
    if pm < $pmleast
      set pmleast = "$&pm"
    end
    alter vi acmag = 0
    alter ii acmag = 0
    destroy all
  end
end
if $bad = 0
  let errmv = $errmax*1000
  echo "level_err_mv = $&errmv"
  if $servo_off = 0
    echo "pm_min_deg = $pmleast"
  else
    echo no margin figure from this bench because a level was not held
  end
end
.endc
.end

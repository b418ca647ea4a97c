Derlo virtual-ground offset

* integrator with the real ladder and comparator load
Xop vg sum tri_i ib ph phb enb vdd vss derlo_opamp
Xrc drv sum tri_i tri rst vss derlo_rc
Xld ph phb enb vg ref drv vdd vss derlo_ladder
Xcm tri_i ref cmp ibc enb vdd vss derlo_comp
Ctri tri 0 3p

* supplies, bias and control
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib ib vss 2u
Ibc ibc vss 2u
Venb enb 0 0
Vrst rst 0 0
Vph ph 0 0
Vphb phb 0 {vdd}

* DC-only servo and sentinel
.include benches/servo.spice
Xsv tri_i sum servo_shift
Xsen sen servo_sentinel

.csparam vddv={vdd}
.control
* Take ngspice's default pivots and a 1 TOhm shunt on every node for the DC runs, because
* derlo_ladder has no operating point at ss_cold without them. The shunts move vg by 30 to 40 uV.
option pivrel=1e-3 pivtol=1e-13 rshunt=1e12
set bad = 0
set servo_off = 0
set errmax = 0
set servo_node = tri_i
set vosworst = 0
set opworst = 0
set ladworst = 0

foreach phs 0 1
  * set the drive state
  if $phs = 0
    alter vph dc = 0
    let phbv = vddv
    alter vphb dc = $&phbv
  else
    let phv = vddv
    alter vph dc = $&phv
    alter vphb dc = 0
  end

  * hold tri_i at mid-rail
  let servo_target = vddv/2
  let servo_level = 0
  set servo_where = "ph=$phs"
.include benches/servo_hold.spice

  * split the offset into its op-amp and ladder parts
  let vos = 1000*(v(sum) - vddv/2)
  let vop = 1000*(v(sum) - v(vg))
  let vlad = 1000*(v(vg) - vddv/2)
  echo point ph=$phs: offset $&vos mV, op-amp $&vop mV, ladder $&vlad mV, level within $servo_errv V
  let t75 = v(xld.tap75)/vddv
  let t25 = v(xld.tap25)/vddv
  echo point ph=$phs: tap shares $&t75 and $&t25
  if abs(vos) > abs($vosworst)
    set vosworst = "$&vos"
    set opworst = "$&vop"
    set ladworst = "$&vlad"
  end
  destroy all
end

* report the worse drive state
if $bad = 0
  let errmv = $errmax*1000
  echo "level_err_mv = $&errmv"
  if $servo_off = 1
    echo no offset figure from this bench because tri_i was not held at mid-rail
  else
    echo "vos_mv = $vosworst"
    echo "vos_opamp_mv = $opworst"
    echo "vos_ladder_mv = $ladworst"
  end
end
.endc
.end

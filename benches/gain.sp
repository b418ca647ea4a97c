Derlo op-amp open-loop DC gain over the output range

* op-amp alone, inp at VDD/2, 2 uA sunk from ib
Xop vg inn out ib ph phb enb vdd vss derlo_opamp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvg vg 0 {vdd/2}
Ib ib vss 2u
Venb enb 0 0
Vph ph 0 0
Vphb phb 0 {vdd}
* DC-only servo (DR-7)
* The servo sets inn so that out sits at the level, and the AC test signal is added to inn. A
* level off by more than 5 mV is a failing figure of its own (row opamp_level) and leaves
* gain_min_db unprinted, since the sign-off counts a void run as a crash, not as a catch.
.include benches/servo.spice
Xsv out vg innd servo_input
Vac inn innd dc 0 ac 1
Xsen sen servo_sentinel

.csparam vddv={vdd}
.control
* gain at 1 Hz at five output levels
* Every ac must make a new plot: a failed analysis leaves the last plot current, whose stale
* values would pass for a result.
set gleast = 1000
set bad = 0
set servo_off = 0
set errmax = 0
set servo_node = out
foreach fr 0.2 0.35 0.5 0.65 0.8
  set gdb = none
  let servo_target = $fr*vddv
  let servo_level = servo_target
  set servo_where = "level $fr VDD"

  * hold out at the level
  * Keep the include at the start of its line, because the model bench gives a whole path only
  * to such lines.
.include benches/servo_hold.spice

  set p0 = "$curplot"
  ac dec 1 1 1
  strcmp same "$curplot" "$p0"
  if $same = 0
    echo ERROR: ac analysis failed at level $fr VDD
    set bad = 1
  end
  let g = db(abs(v(out)/v(inn)))
  let gv = vecmax(g)
  set gdb = "$&gv"
  echo level $fr VDD: gain $gdb dB, level held within $servo_errv V
  if gv < $gleast
    set gleast = "$&gv"
  end
  destroy all
end
if $bad = 0
  let errmv = $errmax*1000
  echo "level_err_mv = $&errmv"
  if $servo_off = 0
    echo "gain_min_db = $gleast"
  else
    echo no gain figure from this bench because a level was not held
  end
end
.endc
.end

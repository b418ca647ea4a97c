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
* out reaches the servo through 1 GH into 1 F (a low-pass near 5 uHz) and the servo sets inn so
* that out sits at the level; inn = vg + (outf - lev) + the AC test signal. A level off by more
* than 5 mV is a failing figure of its own (row opamp_level) and leaves gain_min_db unprinted,
* since the sign-off counts a void run as a crash, not as a catch.
Lsv out outf 1G
Csv outf 0 1
Vlev lev 0 {vdd/2}
Esv innd vg outf lev 1
Vac inn innd dc 0 ac 1
* sentinel for the operating points: a true one leaves sen at 1 V, while ngspice's fallback to a
* transient operating point, which also makes a new plot, leaves it near 0 through 1 nF
Vsen sena 0 1
Rsen sena sen 1G
Csen sen 0 1n

.csparam vddv={vdd}
.control
* gain at 1 Hz at five output levels
* Every op and ac must make a new plot: a failed analysis leaves the last plot current, whose
* stale values would pass for a result.
set gleast = 1000
set bad = 0
set lvoff = 0
set errmax = 0
foreach fr 0.2 0.35 0.5 0.65 0.8
  set gdb = none
  let target = $fr*vddv
  let lv = target
  alter vlev dc = $&lv
  * three operating points: the second and third after moving the level source by the residual
  foreach it 1 2 3
    if $it > 1
      let lv = lv - (v(out) - target)
      alter vlev dc = $&lv
    end
    set p0 = "$curplot"
    op
    strcmp same "$curplot" "$p0"
    if $same = 0
      echo ERROR: operating point failed at level $fr VDD
      set bad = 1
    end
    if v(sen) < 0.99
      echo ERROR: the operating point at level $fr VDD came from the transient fallback
      set bad = 1
    end
  end
  let err = abs(v(out) - target)
  set errv = "$&err"
  if err > $errmax
    set errmax = "$&err"
  end
  if err > 5m
    echo level $fr VDD not held: off by $&err V, no gain figure from this bench
    set lvoff = 1
  end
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
  echo level $fr VDD: gain $gdb dB, level held within $errv V
  if gv < $gleast
    set gleast = "$&gv"
  end
  destroy all
end
if $bad = 0
  let errmv = $errmax*1000
  echo "level_err_mv = $&errmv"
  if $lvoff = 0
    echo "gain_min_db = $gleast"
  end
end
.endc
.end

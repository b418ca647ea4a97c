Derlo op-amp open-loop DC gain over the output range
* The op-amp alone, its non-inverting input at vg = VDD/2 as in the integrator, 2 uA sunk from
* ib as derlo_bias does. A DC-only servo (the design review's DR-7) holds the output at each
* level: out reaches the servo through a 1 GH inductor into 1 F (a low-pass near 5 uHz), and the
* servo sets inn so that out sits at the level. The level is checked within 5 mV before each AC
* run: the largest error over the points is a figure of its own, held to 5 mV by the project's
* row opamp_level, and gain_min_db is not printed while any point is off its level (the sign-off
* counts a void run as a crash, so a level off is a failing figure, not a void run). Gain is
* |out/inn| at 1 Hz. Each op and ac must make a new plot: a failed analysis leaves the last plot
* current, and its stale values would pass for a result; a failed one voids the run.
* Figures: gain_min_db (least over 0.2, 0.35, 0.5, 0.65 and 0.8 VDD) and level_err_mv (the
* largest level error over those points); each point's gain and level error are echoed.
Xop vg inn out ib ph phb enb vdd vss derlo_opamp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvg vg 0 {vdd/2}
Ib ib vss 2u
Venb enb 0 0
Vph ph 0 0
Vphb phb 0 {vdd}
* servo: outf is out low-passed; inn = vg + (outf - lev) + the AC test signal
Lsv out outf 1G
Csv outf 0 1
Vlev lev 0 {vdd/2}
Esv innd vg outf lev 1
Vac inn innd dc 0 ac 1
.csparam vddv={vdd}
.control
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

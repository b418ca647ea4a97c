* Derlo bench servo

* take the point from the bench
* The bench makes the vectors servo_target and servo_level (the level source's first value) while
* the const plot is current, because a vector made in an analysis plot is lost at the next op.
* servo_node names the held node and servo_where the point, and servo_early stops the moves once
* the node is within 5 mV. The servo instance must be Xsv and the sentinel's node sen.

* solve, then move the level source by the residual, up to three operating points
* Every op must make a new plot: a failed analysis leaves the last plot current, whose stale
* values would pass for a result.
alter v.xsv.vlev dc = $&servo_level
foreach servo_pass 1 2 3
  set p0 = "$curplot"
  op
  strcmp same "$curplot" "$p0"
  if $same = 0
    echo ERROR: operating point failed at $servo_where
    set bad = 1
  end
  if v(sen) < 0.99
    echo ERROR: the operating point at $servo_where came from the transient fallback
    set bad = 1
  end
  let servo_err = abs(v($servo_node) - servo_target)
  if $servo_pass = 3
    break
  end
  if $?servo_early
    if servo_err <= 5m
      break
    end
  end
  let servo_level = servo_level - (v($servo_node) - servo_target)
  alter v.xsv.vlev dc = $&servo_level
end

* check the level
* The bench reads servo_errv, errmax and servo_off, and bad from the step above.
set servo_errv = "$&servo_err"
if servo_err > $errmax
  set errmax = "$&servo_err"
end
if servo_err > 5m
  echo $servo_node not held within 5 mV at $servo_where: off by $servo_errv V
  set servo_off = 1
end

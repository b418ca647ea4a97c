# Derlo design notes

Each design failure met while building Derlo, with its cause and its fix. Figures name the run
that made them. "Sizing run" means a block deck run by hand while sizing (plain ngspice on the
corner's kit sections), which is not committed; every figure of the datasheet and README comes from
`signoff sim` or `signoff run` on the committed benches.

## First whole oscillator (first cut of every block)

### Op-amp (derlo_opamp)
1. **Miller capacitors too large.** With 0.6 pF on each cascoded-Miller path the integrator loop
   crossed at 7 MHz with 95 deg of margin (loop bench at tt, sizing run with a stand-in ladder):
   half the plan's 15 MHz, and every MHz short of it costs period through the ramp error of the
   design review's DR-1. Fix: 0.22 pF each (12 um x 12 um cap_cmim): 14.5 to 15.5 MHz and 74.6 deg
   at tt (`signoff sim ... loop --corner tt`).
2. **Ramp error above its budget.** At tt the op-amp's input error while slewing is 3.0 mV (osc at
   tt) against the architecture's 1.2 mV: GBW alone cannot meet DR-1 at any corner. Not fixed in
   this cut: the ph-switched feedforward current of DR-1 is the fix; it stays on the pending list.

### Benches
3. **`set gmin` in the gain bench.** The bench kept its least gain in a control variable named
   `gmin`, which is also ngspice's option of that name: every operating point after it ran with
   gmin = 1000 S and failed. Fix: the variable is `gleast`.
4. **A high-gain servo that Newton could not start.** The gain bench's first servo set
   inn = vg + 10*(out - level); from the all-zero first guess that drove inn to -16 V, the
   operating point failed at ff_cold and fell back to a transient one that left the output on a
   rail (and the 5 mV level check caught it). Fix: the servo is a follower with a level shift
   (gain 1), which converges from any start, and the control loop moves the level source by the
   residual twice (level held within 1e-8 to 7e-6 V, gain bench at ss_cold).
5. **Wrong sign in the two-injection probe.** The loop bench first took Ti = -i_d/(1 - i_d) and
   reported 117 deg where the open-loop gain said about 95 deg. Checked on a loop whose gain is
   known in closed form (a transconductor with 1 MOhm output into an RC load): Ti = i_d/(1 - i_d)
   matches it to the digit; the other sign is off by 10 dB at high frequency. Fixed in
   benches/loop.sp.
6. **No operating point for the disabled oscillator.** With EN low every block is powered down and
   many nodes (the op-amp's tail node and forward-biased wells, comparator and control internals)
   are held only by leakage: ngspice's gmin and source stepping and its transient operating point
   all failed on the whole oscillator, while each block alone converged. Fix: the osc, supply,
   start and loop_delay benches start from an all-zero state (uic) with VDD ramping up in 200 ns,
   and EN rises at 1 us, after the disabled state has settled.
7. **Transients stopped at random instants.** Runs of the whole oscillator stopped with
   'timestep too small' (a step of 6.25e-21 s), the trouble node one fed by a bias current: the
   IBIAS pin, or the op-amp's ib with an ideal bias block in its place. The stop is repeatable for
   one deck and moves with any change of the time points. The waveform written up to the stop
   (osc at ff_cold) shows where it falls: at a comparator decision, four half periods after EN,
   where the supply current starts to rise. Tried: trapezoidal integration, gear of order 1 (too
   slow to finish), itl4 = 100, reltol 1e-3, gmin 1e-15, KLU, 1e12 Ohm shunts on every node,
   `pivrel=1e-2 pivtol=1e-15` (osc at tt passed, osc at ff_cold and start at tt still stopped),
   and on the stopping osc deck at ff_cold: maxord 2, cshunt 1e-16 F, vntol 1e-5 with abstol
   1e-10, 10 MOhm across the IBIAS source, 10 kOhm in series with it, a PMOS mirror in place of the
   ideal source: each still stopped. Two cures: a 1 ns step ceiling, and `trtol=1` (the
   truncation-error step control without its sevenfold allowance), which runs faster. Cause, as
   far as these runs show: the default step control takes too long a step into the regenerative
   edge, and Newton cannot recover from the guess. Fix: `trtol=1` in `[spice] options` (kept with
   the pivot options).
8. **The loop-delay bench measured the wrong crossing.** Right after the rising decision, ref's
   switch to the lower tap touches the triangle for an instant, and the bench took that as the
   falling crossing (5 us of "delay"). Fix: the falling crossing is sought from 100 ns after drv
   rose. That still read the crossing at ref: at ss_cold the falling crossing came out 0.67 ns
   before drv (signoff sim loop_delay), because at the decision ref jumps to the other tap and the
   dummy's charge kicks both taps, and the triangle met that jump rather than the threshold. Fix:
   the crossing is where the straight ramp, extended from 200 ns before the comparator's decision,
   reaches the voltage of the tap that ref is on; the falling slope is measured on the falling
   half. The same bench then shows a falling t_loop of -1.57 ns at ss_cold, a real early
   decision: the PMOS pair's systematic offset there (see the pending list).

9. **Phase margins from failed operating points.** In a sign-off run the loop bench's DC
   operating points failed at tt and ss_cold (Newton and every stepping method; ngspice then fell
   back to a transient op, which does not settle the servo's 1 GH inductor and left tri_i 0.75
   to 1.6 V off its level), and where a later op or ac failed, the bench went on with the last
   plot's stale values: at ff_cold it printed a pm_min_deg although two points had no crossing.
   The sign-off run gave phase_margin no value at three of the five corners, on ngspice's error
   lines. Causes: the stricter pivot thresholds of the sign-off options (pivrel 1e-2, chosen for
   the oscillator's transients) and, at ss_cold, the ladder: ngspice finds no operating point for
   derlo_ladder alone at ss_cold, though it finds one for its 16 resistors alone; stack nodes
   between two off devices, held only by pA at -40 C, are the likely cause (not isolated).
   Fix: the loop bench takes ngspice's default pivot thresholds and a 1 TOhm shunt on every node
   for its DC and AC (the ladder alone then converges at ss_cold). Against the runs that did
   converge before, the margin moves by at most 0.16 deg: tt 74.69 to 74.59 and ff_cold 71.57 to
   71.42 (ngspice on copies of the bench with the default pivots and no shunt), ss_hot 76.91 to
   76.92 and ss_hot_lowrc 72.28 to 72.29 (the sign-off run, then `signoff sim`). The loop and gain benches now check that every op and ac made a new
   plot, and the loop bench that every point measured a crossing; any failure voids the run.
   Least margins after the fix: tt 74.6, ss_hot 76.9, ss_hot_lowrc 72.3, ss_cold 76.8 and ff_cold
   71.4 deg (`signoff sim signoff/derlo.toml loop --corner C`, schematic).

10. **Planted servo faults not caught.** The benches first refused a point off its level with an
   error line, which voided the run, so under the planted faults servo_level_off and
   loop_level_off opamp_gain and phase_margin had no value. The sign-off's fault check counts a
   void run as a crash and not as a catch (the clean-clone CI run: "no item of spec:opamp_gain
   went from pass to fail"). Fix: the largest level error over the points is a figure of each
   bench, level_err_mv, held to 5 mV by the project's rows opamp_level and loop_level; the main
   figure is still not printed while a point is off its level. On patched copies at tt the
   level rows read 20.0 mV and fail, and opamp_gain and phase_margin have no value; on this tree
   they read 0.0069 and 0.0005 mV (`signoff sim signoff/derlo.toml gain|loop --corner tt`).

### Comparator and bias (first cut by a helper; sizing runs)
11. First comparator 19 to 24 ns at tt: cross-coupled loads of alpha 0.75 collapsed before the
   crossing and long mirrors loaded the nodes. Fix: alpha 0.5, shorter devices, a second gain stage.
12. Rising and falling delays of 8 and 17 ns: -3 mV of systematic offset from the short mirrors'
    drain-voltage error. Fix: the sink device widened 1.25 times (offset -0.17 mV at ss_hot).
13. 22 uA with the output high: the turn-round copied a whole branch at twice its current, three
    times with short-channel effects. Fix: a 0.66 copy into a 1:3 PMOS mirror (about 13.4 uA mean).
14. A three-stage version never switched: a PMOS pair's output cannot rise above its tail node.
    Fix: the class AB last stage was kept.
15. Still open: the comparator takes 13.7 to 14.0 ns at ss_hot_lowrc (sizing run), more than the
    architecture's whole 12 ns loop; see the pending list.

### Ladder, control, buffer (first cut by a helper; sizing runs)
16. Ladder sized at ff_cold drew 2.80 uA at ss_hot_lowrc: rhigh is lowest at bcs and 125 C
    (0.596 of typical), not at ff_cold. Fix: Rtot 2.16 MOhm (2.33 uA there).
17. vg took 9.2 us to settle within 1% with 2 pF from each tap to vss: the tap capacitors charge
    through 540 kOhm segments. Fix: the capacitors form a divider in the resistors' ratios (tap75
    to the head node, tap25 to the foot node, 1 pF between them, vg 1 pF to each end), trimmed for
    the resistors' own capacitance: vg within 1% in 3 ns. The outer taps keep 2.4 pF and 2 pF of
    stiffness to a supply through less than 80 Ohm, which is what DR-3 asks of them.
18. The settling timer ran 1.6 to 4.9 us and drew up to 41 pC a start: shoot-through in the
    Schmitt trigger while its input creeps. Fix: every Schmitt device 0.3u/10u and the timer
    resistor 1.64 MOhm: 1.07 to 2.93 us.

## The design review's DR-4: tap-switching charge, with and without the dummy
Sizing run of the ladder alone at each corner (ref loaded with 70 fF, ph toggled): period error
from the charge that the tap switches put into vg, with the antiphase dummy and without it:
tt 0.002% and 0.39%, ss_hot 0.035% and 0.36%, ss_hot_lowrc 0.039% and 0.44%, ss_cold 0.032% and
0.33%, ff_cold 0.039% and 0.44%. The review's own run, the osc bench at tt with and without the
dummy: with the dummy (Xd25n, Xd25p, Xd75n, Xd75p and Xcdum in derlo_ladder) the period error
is +0.85%, with those five lines deleted from a copy it is +1.25% (`signoff sim signoff/derlo.toml
osc --corner tt --samples 0`, schematic, on the committed tree and on the copy). The dummy takes
0.40% off the period, as the ladder's sizing run predicted (0.39%), and leaves about 0.002%.

## Period error closed on the schematic and the extracted op-amp

### Delay compensation (derlo_rc)
19. **The fixed delays weighed most where the period is shortest.** Before Rz the period error was
    +2.09% at ss_hot_lowrc and +0.40 to +1.09% elsewhere (sign-off run of the first cut). Each
    corner's excess over 2RC, divided by four turns, is a fixed time of 16 to 30 ns a turn: the
    loop delay and the ramp error's 1.5/omega_t. Fix: Rz between C's bottom plate and tri_i, which
    takes 4*Rz*C off the period. Rz*C was chosen by minimax over the five corners from those
    excesses, counting Rz's and C's own corner spread: rppd (tc1 +170 ppm/K, +-10%) left +-0.42%,
    rsil (+3100 ppm/K, 0.86 to 1.14) +-0.33%, because its rise with temperature follows the delay
    that grows at 125 C. The value was then set a little above the minimax one (Rz*C about 26 ns at
    tt, 2.6 kOhm of rsil) to centre ss_hot_lowrc, where the mismatch row is judged. Result, the
    schematic op-amp (`signoff sim signoff/derlo.toml osc --corner C --samples 0`): tt -0.16%,
    ss_hot -0.43%, ss_hot_lowrc +0.17%, ss_cold -0.23%, ff_cold +0.04%; duty 49.91 to 49.93%.
    Least phase margin at tt 74.6 to 72.4 deg, ff_cold 71.4 to 69.1, ss_hot_lowrc 72.3 to 70.4
    (`signoff sim ... loop`). Start at ss_cold with Rz: 23.4, 28.0 and 23.0 us (`signoff sim ...
    start --corner ss_cold`), so reset still empties C in time.

### Benches
20. **The ideal C included the reset switch.** The osc bench took C from a whole derlo_rc, with
    the reset switch's overlap capacitance, and would have counted Rz's too. Fix: R and C come from
    bare rhigh and cap_cmim copies of the same sizes (10.004 pF at tt).
21. **idd counted a reference resistor.** One reference copy of R hung from the VDD source, so
    idd_ua carried its 3.3 uA (61.5 uA at tt in the first cut). Fix: that copy has its own source;
    idd at tt is 58.2 uA.
22. **The run length was the slowest corner's everywhere.** Every osc run went to 75 us. Fix: a
    1 us transient first measures R and C, and the run stops 3.8 T after EN (39 us at tt,
    21.4 us at ss_hot_lowrc); the start and supply benches do the same. A larger step ceiling
    (20 ns for 5 ns) stopped the run at 0.99 us with 'timestep too small' on the IBIAS node, so the
    ceiling stays. A `destroy all` between
    the two transients also removed the vector that held the stop time, and ngspice ran with
    TSTOP 0; the time is kept in a variable.
23. **eps booked an offset as ramp error.** eps_mv was the mean of |sum - vg|, which counts the
    op-amp's offset (about -3 mV) as slewing error. Fix: eps is half the difference of mean(sum -
    vg) over the falling and the rising ramps, and the mean is printed as sum_offset_mv.
24. **The loop-delay bench's ideal amplifier rang against Rz.** A gain of 1e6 with no pole of its
    own, in a loop with Rz and the bottom plate's wire load (a pole near 10 GHz), stopped every
    loop_delay run at EN with 'timestep too small'. Fix: 0.1 S into 10 pF (1.6 GHz). The reset
    switch's release then kicks sum by about 160 mV for 1 ns and the ring crossed 0.55 VDD, which
    the slope measure took as the ramp (t_up -46 ns at tt); the slope is now sought from 50 ns after
    rst falls.

### vos and fbb benches
25. **gmin set the well voltages at -40 C.** With ngspice's default gmin (1e-12 S) across each
    pnpMPA's well-to-substrate junction, about 2.4 pA, wla read -589 mV at ss_cold; it read -448 mV
    at 1e-15 S, -377 mV at 1e-18 S and -376 mV at 1e-21 S, where the protection device's 0.7 fA
    balances the junctions. Fix: `option gmin=1e-18` in fbb (the 125 C figures move by about
    1 mV). abstol at 1e-18 as well stalled the operating point, so it stays at its default.
26. **The ladder's operating point at ss_cold, again.** Without the loop bench's 1 TOhm shunt the
    vos bench failed gmin and source stepping at ss_cold, and its first point came out 1.77 mV off
    its level. Fix: loop's default pivots and shunt; the shunts move vg by 30 to 40 uV.
27. **The kit's PNP pulls the wells further forward.** Its reverse collector current flows from the
    well to the substrate: at ss_hot the wells sit at -186 mV with PSP alone and -228 mV with the
    PNPs. The bench counts that as the kit's model.
28. **wop is forward-biased hardest at -40 C with the output low.** At 0.2 VDD the output PMOS has
    about 2.9 V across it, and its bulk current (23 pA at ff_cold) pulls wop to -630 mV, because
    the protection device can only pull the well down. The share is still 0.0017% of the branch
    (fbb on the schematic).
29. **Device names do not survive extraction.** fbb first divided each well's emitter current by
    its array's drain current, read by device name, which the extracted netlist renumbers. Fix: the
    share is taken against the op-amp's 2 uA bias, less than any forward-biased array carries (3,
    3 and 8 uA on the schematic), so it bounds each array's share from above. An inner net that the
    extracted netlist lacks silently became a new node that only its PNP touched (wop read +68 mV
    against its "source" at ss_hot); the bench now voids any point where a well is not below its
    sources, and the output cells' middle nodes are labelled in the layout so that they survive.

### Comparator for offset and speed (DR-15)
30. **The offset difference was smaller than the plan's estimate.** The comp bench (a slow ramp
    through each threshold, ref through the tap's resistance and 2 pF) found the first cut's
    difference at -2.8 to +3.5 mV (mean -/+ 3 sigma, 30 samples) at ss_hot_lowrc, not the 17 mV
    of the plan. Both thresholds share a large offset (sigma 14 to 18 mV) from the stages after
    the pairs, which cancels in the difference. The difference is largest at ss_cold (-8.3 to
    +9.6 mV), where each threshold is served by one pair almost alone, so the comparator was sized
    for ss_cold and comp_offset_difference is judged there and at ss_hot_lowrc.
31. **t_loop was optimistic without wire loads.** About 25 fF of estimated wiring added 1.5 ns at
    ss_hot_lowrc (14.1 to 15.6 ns, `signoff sim ... loop_delay`).
32. **The comparator was limited by Miller charge, not by stage 1.** The sink on z puts its Cgd,
    times z's gain, on u2, so u is slow and z slews from near the rail. Doubling the stage-1
    current saved 0.3 ns, doubling the stage-2 tail 3 ns. Cascodes on the z devices stopped the
    Miller charge but z then ran deeper into the rail (15.5 ns); alpha 0.75 in the u loads raised
    the gain and the lag (16.4 ns). Fix: stage-2 tail 6 uA.
33. **A common offset costs loop delay.** It makes one threshold early and the other late, and
    t_loop takes the worse (1 mV costs 1.8 ns at ss_hot_lowrc and 5 ns at ss_cold). Fix: Xno
    retrimmed (2.38u) after the stage-2 change.
34. **Longer input pairs made the offset worse.** At L of 1 to 2 um the pairs leave weak
    inversion, their gm falls and the loads' offset counts for more. Fix: the NMOS pair grew in
    W (8u/0.5u), the stage-1 loads in L (0.9u).
35. **The 70 fF dummy was about three times the real load on ref.** Its excess charge took about
    0.25% off the period at tt and hid it. Fix: the comparator's inn takes 14 fF over a tap step
    (by integrating i(ref) while ref steps by VDD/2; an AC run in the same state reads about
    20 fF); the dummy is 22 fF with ref's 10 fF wire load less its own 2 fF. Rz was re-sized for
    it (item 19): 2.9 kOhm, and the period error is -0.30 to +0.28% over the five corners with the
    extracted op-amp (`signoff sim signoff/derlo.toml osc --corner C --samples 0`).

Result: t_loop 11.4 ns at tt, 14.1 at ss_hot, 12.8 at ss_hot_lowrc (0.954% of T), 18.4 at ss_cold
and 10.5 at ff_cold (`signoff sim signoff/derlo.toml loop_delay --corner C`). The comparator draws
about 15 uA with its 2 uA bias (12.1 before), and the oscillator 62.3 uA at tt.
36. **fbb found no operating point at -40 C on the drawn op-amp.** With gmin at 1e-18 S (item 25)
    the operating point failed at ss_cold and at the slow-cold crossing once the op-amp with its
    feedforward was extracted (every stepping method, then a transient op that left a well above
    its sources, which the bench refused). 1e-17 and 1e-16 S failed at ss_cold too. Fix: gmin
    1e-15 S, which converges at every corner and both crossings; the -40 C wells then read about
    70 mV more forward (-448 against -377 mV at ss_cold), the side that overstates the bias, and
    the 125 C share is unchanged (0.0133% at ss_hot, `signoff sim signoff/derlo.toml fbb`).

### Ramp feedforward in the op-amp (DR-1, DR-13, DR-14)
37. **The need is 2·Cc·S, and more.** While tri_i rises, xccn pushes Cc·S into fb and xccp pushes
    Cc·S into mb, which reaches gp through the load's D half, so the pair must supply 2·Cc·S as a
    current difference (about 145 nA at tt). The osc bench showed the real need at 1.2 to 1.5
    times that: the steered current cancels the steady part but not the settling after each turn,
    which weighs most at ss_hot_lowrc. The ratio was set by minimax on the extracted runs
    (I_ff = 1.42·2·Cc·S, 217 nA at tt).
38. **Plain-unit mirrors overshot and drifted.** With 2.0 to 2.7 V on the outputs against 0.6 V on
    the diodes, the ratio came out 40% above nominal and moved by 10% over the corners. Fix:
    self-cascode cells (4:1 NMOS, then 2:1 PMOS): +4 to 8% of nominal, 2% over the corners.
39. **The replica voltage sagged where its current is highest.** With one unit under the replica
    (xffm), VDD/2 across Rr came out 5.6% low at ss_hot_lowrc from the density mismatch against
    the pair. Fix: two units in their own well on ffs (-4.3%).
40. **Layout: minimum area, a short and the area.** Metal2 and Metal3 failed minimum area at the
    replica's via stacks and on the one-row spines of ph and phb (pads and a minimum spine length
    fixed it). With an even count of replica units both chain ends lie on one side, their Metal4
    lines fell on the same y and shorted cs to ffs (LVS: "rhigh: 0 in the layout"); the second
    line now runs 0.8 um lower. The replica laid flat above the capacitors gave 21,408 um2; beside
    the upper rows it gives 18,214 um2 (`signoff run signoff/opamp.toml`).
41. **Rz over-compensated once eps was gone.** With the feedforward the op-amp's error while slewing
    is -0.67 to +0.08 mV (osc, extracted) and the period error fell to -1.16 to -0.40% with Rz at
    2.9 kOhm. Fix: Rz re-sized by the same minimax to 1.5 kOhm (Rz·C 15 ns), which now stands
    for the loop delay alone. eps can now be negative, so its row ramp_error bounds it both ways.

Attempts on the way (osc, `--schematic` unless said): a 10-unit replica with one xffm and plain 3:1
mirrors gave eps -0.43, -0.06, +0.68, -0.32 and -0.88 mV at tt, ss_hot, ss_hot_lowrc, ss_cold and
ff_cold; 9 units, two xffm and self-cascode mirrors gave -0.35, -0.25, +0.24, -0.28 and -0.45 mV
(extracted -0.13, +0.005, +0.86, -0.18, -0.18); the final 8 units give -0.58, -0.48, +0.08, -0.42
and -0.67 mV extracted.

## Crossings of the ranges
Each block's bench ran once outside CI at the two crossings that the specification's ranges allow
(`make crossings`, the configuration tests/cases/crossings.toml, on the tree with the feedforward
and Rz at 1.5 kOhm): ss_cold_lowrc (ss, -40 C, 3.0 V, low R and C) and ff_hot_highrc (ff, 125 C,
3.0 V, high R and C). Every row was met at both (values there, slow-cold first): period error
+0.11 and -0.36%, duty 49.91 and 49.88%, op-amp gain 102.6 and 99.7 dB, phase margin 63.7 and
67.9 deg, loop delay 0.72 and 0.56% of T, first full period 11.8 and 16.0 us (start bench: 11.9,
16.5, 11.5 and 16.1, 20.7, 15.7 us), virtual-ground offset -6.5 and -8.1 mV, well share 0.0001 and
0.019%, comparator offset difference -0.14 and +0.12 mV, hysteresis 0.07 and 0.09 mV. The one
bench that stopped working there was fbb at the slow-cold crossing (item 36), mended for every
corner. No crossing is kept as a row, because none misses one.

42. **vos reads the feedforward's static share.** With ph held, the steered current has no Miller
    current to cancel and shows as an offset (vos -6.5 to -8.1 mV at the crossings against about
    -3 mV before the feedforward), while the oscillator's own mean of sum - vg stays near -3.8 mV
    (sum_offset_mv at tt). The bench keeps the worse ph state, so it bounds the duty's offset from
    above; no change.
43. **Three oscillators in one start deck cost three times over.** The start bench held its three
    starts as three oscillators in one netlist: every time step carried all three, and the steps
    were the union of their edges. It took 40 of the first clean-clone CI run's 152 CPU-minutes.
    Fix: one oscillator, started three ways in turn (alterparam and reset), each run ending 1.75 T
    after its start; about 2 minutes a corner. A B-source for the late IBIAS stopped the EN-pulse
    run at ss_cold with 'timestep too small' on the IBIAS node; a plain PWL current source runs.

## Level shifter and drive switches

44. **The drive bench's first operating point was a transient one.** The first drive bench took
    each drive state from an `op`, with the loop bench's default pivots and 1 TOhm shunt. At tt
    with ph high, Newton, gmin and source stepping all failed and ngspice fell back to its
    transient operating point. A new plot is made either way, so a check that op made a new plot
    does not see it. A sentinel added to find it (1 V through 1 GOhm into 1 nF, which a true
    operating point leaves at 1 V) read 12 mV. Fix: the bench starts from all zero with VDD
    ramping (uic), as the oscillator's benches do, and averages each drive state over its last
    microsecond. At tt it reads 67.144 and 69.752 Ohm, against 67.145 and 69.751 Ohm from
    operating points that did converge on a copy of the bench with the sign-off's pivots
    (`signoff sim signoff/derlo.toml drive --corner tt`).

## Disabled current and period jitter

45. **The disabled oscillator took the reference's 4 uA.** With EN low the off bench read 4.014 uA
    at tt against the project's 1 uA (row off_current), while the VDD pin itself drew 0.28 nA
    (`signoff sim signoff/derlo.toml off --corner tt`). Cause: derlo_bias's enable clamp Xcl held
    the IBIAS pin at VSS, so the reference kept sourcing its whole current into VSS (the pin sat at
    12 mV). Fix: an NMOS switch Xsw (2u/0.45u, gate on EN) now sits between the pin and the bank's
    gate line ig, and the clamp holds ig instead of the pin. With EN low the pin rises to the
    reference's supply and the total falls to 0.28 nA at tt and 5.1 nA at ss_hot
    (`signoff sim signoff/derlo.toml off --corner tt,ss_hot`). At 4 uA the switch drops 2.7 to
    10.8 mV over the corners, under 1% of the 1.14 to 1.32 V on ig, and bias_ok stays low with no
    IBIAS and with EN low (sizing run of derlo_bias alone at tt, ss_hot, ss_cold and ff_cold).
    An ideal current source would drive the open pin far above VDD, so every bench that feeds
    derlo_bias now takes IBIAS from one PMOS mirror (ibias_reference). Its diode branch carries an
    ideal 4 uA from its own copy of the supply, and its output device is on the bench's VDD, so
    osc's idd still counts the IBIAS current. It delivers 4.002 to 4.010 uA into the pin (same
    sizing run). Note that the pin now waits at VDD with its capacitance charged while EN is low,
    and that charge goes into ig when EN rises. With the bench's 1 pF on the pin, ig overshoots to
    1.8 to 2.3 V and settles within 10 mV in 0.31 to 0.39 us, and bias_ok rises 12 to 19 ns after
    EN (sizing run at tt, ss_cold and ff_cold). Before the fix the bank waited about 0.4 us for
    4 uA to charge the pin, so the first period is now 0.37 to 0.75 us shorter at every corner
    (`signoff sim signoff/derlo.toml osc --corner C --samples 0` at each corner). A reference with
    more capacitance on the pin gives a larger and longer overshoot.
46. **The VDD current with EN low keeps falling for milliseconds.** Nodes held only by leakage
    charge slowly: at tt the VDD current is 1.5 nA at 10 us, 0.28 nA at 160 us and 0.08 nA at 5 ms
    (a copy of the off bench run to 5 ms). The bench takes its figure at 150 to 160 us, which
    bounds the settled value from above.
47. **Every operating point of the jitter netlist costs 4 to 8 s.** Newton fails from the zero
    guess and ngspice's gmin stepping finishes it (source stepping at ss_hot_lowrc), with or
    without node sets taken from a solved point, and each .noise run repeats it. The first cut,
    with six servo steps a threshold and the resistor check on the big netlist, took 135
    CPU-seconds at tt. The bench now starts the lower threshold's level 8 mV up, where the op-amp's
    static offset with ph high puts it, steps the servo only while tri_i is more than 5 mV off, and
    leaves the resistor check to a deck of its own (rnoise). That is six operating points a corner,
    34 to 53 CPU-seconds (`signoff sim signoff/derlo.toml jitter --corner C`, two runs at a time).
48. **The jitter is set by the comparator and the op-amp, not by R.** At tt the comparator's
    input noise is about 39 nV/rtHz (white) over a response to z of about 30 MHz, 227 uV rms at
    each crossing. tri_i less ref carries about 50 nV/rtHz, flat from 1 to 15 MHz, the integrator
    loop's bandwidth: that is the op-amp's noise, since the capacitors on vg and the taps filter
    theirs above about 150 kHz. R's own random walk gives 123 ps of the 2.43 ns period jitter
    (`signoff sim signoff/derlo.toml jitter --corner tt`).

## The real-number model

49. **The first model missed 0.2% of the period at tt.** With the taps averaged over the
    integrator run's ramps, the ramp error, Rz's head start and the loop delay, the model gave
    9.973 us against the transistors' 9.994 us at tt (model bench, sizing runs of its decks). Two
    terms were missing. The active tap drifts towards the triangle over each half period, because
    the comparator's input couples the ramp into ref behind the tap's 400 kOhm: in the whole
    oscillator tap75 reads 0.75015 VDD where the triangle meets it and 0.74950 VDD averaged over
    the half period, and tap25 0.24983 against 0.25038 (osc at tt with the taps saved), 4.9 mV
    more swing in all. And the op-amp's settling at each turn adds about 2.6 mV to the triangle's
    step beyond the 2·eps step and Rz's head start. Fix: the integrator run reads each tap where
    the triangle would meet it and the step at both turns; the model books the settling as a step
    of its own at each turn. The model then gives 9.996 us, 0.027% from the transistors
    (`signoff sim signoff/derlo.toml model --corner tt`).
50. **A negative ramp error switched the model to its GBW estimate.** The first model read a
    negative eps_v as "not measured" and took the input error from GBW instead, but with the
    feedforward the error is negative at tt (-0.77 mV). Fix: a separate switch, eps_from_gbw,
    selects the GBW estimate; eps_v takes either sign.
51. **The loop delay bench had an ideal amplifier in the loop.** Its integrator was a 0.1 S
    transconductor into 10 pF, which stood in for the op-amp between derlo_rc and the comparator,
    and it ran 25 us at a 1 ns step (69 CPU-seconds at tt). Fix: the triangle comes from a ramp
    source through 200 Ohm at the corner's slope VDD/(2RC), through each threshold in the
    oscillator's direction, and each turn is timed from the triangle's crossing of the tap as it
    is at that instant; R and C and the release time come from a first, coarse run. At tt t_loop
    reads 9.86 ns rising and 11.19 ns falling against 9.91 and 11.24 ns in the whole oscillator
    (osc at tt with the taps and drv saved), and the run takes about 20 CPU-seconds
    (`signoff sim signoff/derlo.toml loop_delay --corner tt`).
52. **The integrator run stopped at -40 to 20 C with a 20 ns step limit.** 'Timestep too small'
    on the IBIAS node just before EN, at 5 of 12 temperatures of the first temperature sweep.
    Fix: the 5 ns limit of the osc bench.
53. **A transient fallback passed the operating-point check.** The gain, loop, vos, fbb and
    jitter benches checked that each op made a new plot, which ngspice's fallback to a transient
    operating point also does (found with the drive bench, item 44). Fix: a sentinel, 1 V through
    1 GOhm into 1 nF, which a true operating point leaves at 1 V and a transient one near 0; a
    reading under 0.99 V voids the run. It is now one shared include with the servo (item 64).

## CI time

54. **The sign-off took 234 CPU-minutes.** The first clean-clone CI run of the model and the
    core-side logic (commit 835a59d, `time bash .ci/run` on 8 cores) took 36 min 52 s of wall
    time and 234 CPU-minutes, against 125 for the run before them. The run folders' times put
    143 of them in the 65 runs of the osc bench, about 130 s each, and 25 in the start bench; on
    this machine an osc run took 109 s at the earlier commit too, so the machine was slower, not
    the bench. Fix: the osc and supply benches run to the third CLK rise (2.8 T) instead of the
    fourth (3.8 T) and take their figures from one settled period, because the period after the
    second rise is settled (at tt the one after it differs by 0.001%, osc at tt with the taps
    saved); the osc, supply and start benches limit the step to 10 ns instead of 5 ns. With a
    B-source EN the 10 ns limit stopped the run at ss_cold ('timestep too small' on the IBIAS
    node just before EN), so EN is a PWL source, whose corners the solver sees. Every figure of
    osc, supply and start at the five corners equals the 5 ns, 3.8 T figure of the CI run to the
    printed digits (period error -0.10565 against -0.105557% at tt, the largest change), and an
    osc run takes about 60 s on a lightly loaded machine (`signoff sim signoff/derlo.toml osc
    start supply model --corner C --samples 0`).
55. **CPU time grows with the number of runs in parallel.** The same osc run took about 60
    CPU-seconds with three runs at a time and 115 to 130 with eight, so the user time of a
    sign-off on all 8 cores overstates what a 2-core CI machine spends. The CI time in the README
    is measured with .ci/run confined to two cores (`taskset -c 0,1`).
56. **The mismatch rows moved with the IBIAS switch and the bench reference.** After item 45 the
    30 samples of duty_mismatch at tt span 49.31 to 50.14% (49.51 to 50.22% before) and those of
    period_error_mismatch at ss_hot_lowrc -0.60 to +0.79% (-0.84 to +1.06% before), in the
    sign-off runs of commits 835a59d and 5adc071 alike. Each sample now also draws the switch Xsw
    and the bench reference's two PMOS, so IBIAS differs from sample to sample as a real
    reference's would; which draw moves the figures was not run apart. Both rows stay within
    their limits, and the figures without mismatch did not move.

## Core-side logic

57. **The kit's clock-gate cell is not usable.** The platform's DONT_USE_CELLS and the kit's own
    Liberty mark sg13g2_lgcp_1 as dont_use, so the flow would not map a gate onto it. Fix: the
    qualifier's gate is a latch open while clk_in is low and an AND gate, written in the RTL
    (sg13g2_dllrq_1 and sg13g2_and2_1 after synthesis). OpenSTA infers no gating check on an AND
    gate that drives a port, so flow/qual/report.tcl adds the setup and hold checks at the gate by
    hand, and the four slack rows include them (`make qual-flow`).
58. **READY stayed unknown in the first testbench until EN first rose.** Flip-flops whose clear is
    already low at time zero never see its edge in Icarus, so their state stayed X. Fix at first:
    the testbenches drive EN and rst_n from X to their first levels 1 ns after time zero
    (`make qual`). That hid a fault of the RTL, which item 63 fixes.
59. **A gate without its latch passed the first testbench.** In zero-delay RTL the oscillator's
    EN and the qualifier's en fall in the same instant, so an unlatched gate and the latched one
    gave the same clk_out. Fix: the testbench also runs every disable with the oscillator's EN
    50 ns behind the qualifier's, as through the up-shifter and the oscillator's control. On a
    copy with the gate unlatched (clk_out = clk_in & started) the testbench now counts 303
    failures (tools/qual_bench.sh qual). The lag is a stimulus value, not a measured figure.
60. **The level shifter's first cut skewed the duty by up to 0.033%.** Its input PMOS turns on only
    near the end of CLK's fall, which delays the falling edge. Fix: a long, narrow input NMOS
    (0.3u/2u instead of 0.5u/0.45u) delays the rising edge alike; the shift is +0.011 to
    +0.021% over the corners (`signoff sim signoff/derlo.toml ls --corner C`).

## Interface range, start and honest benches

The IBIAS range and the crossings were run once, outside CI: `make ibias` at 6f0fcd6 and `make
crossings` at 6acc449 (the sign-off's commit), whose circuits and benches differ only in comments
and the supply_check bench. `make ibias` ran the osc and start benches at every
corner with the bench reference at 3.2 and 4.8 uA: period error -0.26 to +0.20%, duty 49.865 to
49.920%, first full period after EN 7.8 to 23.0 us, and the start rows 1.3 to 28.4 us (late IBIAS at
ss_cold and 3.2 uA the longest), all within their limits. The rows that scale with the bias are
judged at 4 uA only, and at these levels read 50.8 to 81.6 uA of supply current and up to 1.09%
of loop delay (ss_hot_lowrc at 3.2 uA). `make crossings` ran every bench with a row, bias, nobias
and supply_check included, at ss_cold_lowrc and ff_hot_highrc: every row was met (period error
+0.24 and -0.25%, duty 49.91 and 49.88%, loop delay 0.73 and 0.56%, bias_ok's rise 0.92 and
0.55 uA at 3.0 V, supply check 2.77 and 1.53 V, slow-ramp start 10.1 and 6.6 us). Its 1 ms ramp
of the start bench at ss_cold, ff_cold and both crossings gave a first full period 11.6, 1.8, 6.9
and 9.3 us after VDD reached 3.0 V, and +0.05 to +0.37% from 2RC.

61. **A slow supply ramp released the integrator where it could not work.** With EN tied to VDD
    and VDD ramped over 20 us at ss_cold, the settling timer expired near 1.7 V. The op-amp then
    held sum near 0 instead of VDD/2, the comparator took its first decision from that state, and
    the first full period came out 19% short (start bench with its slow_ramp case, `signoff sim
    signoff/derlo.toml start --corner ss_cold` at b9abbf1; that run's figures at the other corners
    are void, item 68). The oscillator itself works at a steady 2.0 V at tt, ss_cold and ff_cold
    (period error +0.05 to +0.20%, osc with `--at vdd=2.0,2.3,2.6`), so the fault was the release
    during the ramp. Fix: a supply check in derlo_ctl. A PMOS diode, an NMOS diode and a detector
    NMOS in a stack whose load is a chain of long NMOS gated by EN, with the detector's pull-up
    mirrored from the stack, so that vok rises once VDD carries |Vtp| + 2 Vtn. That tracks the
    headroom of the op-amp and the comparator. In the supply_check bench (the control block alone,
    VDD ramped slowly, at 144b57e) it trips at 2.32 V at tt, 2.78 V at ss_cold, 1.97 V at ss_hot
    and 2.40 V at ff_cold, and the control draws 0.46 to 1.6 uA at the corner's supply. With it the first full period on the 20 us ramp is
    -0.97% from 2RC at tt, -1.47% at ss_hot, -0.78% at ss_hot_lowrc, +0.06% at ss_cold and -0.75%
    at ff_cold (`signoff sim signoff/derlo.toml start` at aa1c9a1). What is left is the ramp's own
    share: the release comes while VDD still rises, and the half period in which the ramp ends is
    short.
62. **The first supply check drew 41 uA with EN low.** Its first cut clamped vb to VSS while
    disabled, which put the PMOS and NMOS diodes straight across the supply, and then its
    detector pull-up, with its source on the switched stack top, fed that top backwards from the
    clamped output. Both were found by an operating point of the control block with EN low.
    Fix: the stack's top is switched by enb, and the pull-up's source is on VDD. The block then
    draws 4 pA with EN low.
63. **READY was unknown with reset held from time zero.** clear_n was a continuous assignment. With
    rst_n and EN at 0 from their declarations and no event, it settled at time zero before the
    flip-flops waited on its falling edge, so they never cleared, and READY stayed unknown through
    reset until the second clock rise (170 unknowns in the reset test's run from time zero). Fix:
    clear_n comes from always_comb, which runs once at time zero after every process has started.
    The synthesised netlist and the slack are the same (`make qual qual-flow`).
64. **A shared servo could not be sourced.** ngspice's `source` and scripts called by name load
    the file as a new circuit, which replaces the bench's own, and the model bench runs gain.sp
    from a folder where no search path reaches the project. Fix: the servo's netlist part is
    benches/servo.spice and its control part benches/servo_hold.spice, included by `.include`
    inside `.control`, which ngspice 45 and the sign-off both expand in place. The jitter bench
    had carried its held level as a six-digit string, because a vector made in an analysis plot is
    lost at the next operating point; it now keeps it in the const plot. Every figure of gain,
    loop, vos, fbb and jitter is unchanged to its printed digits at the five corners.
65. **The slow ramp stopped at ff_cold with a 10 ns step limit.** 'Timestep too small' at the
    IBIAS node at 10.93 us, while VDD passed 2 V (start at ff_cold). A 5 ns limit ran through, so
    the slow ramp took it. The stop came 30 ns after a corner of EN's out-of-order PWL (item 68),
    which is the likelier cause; the 10 ns limit was not tried again after that fix. The 1 ms ramp
    of make crossings runs with 20 ns.
66. **R's own mismatch did not fit the period's 3-sigma budget.** With a mismatch-free ideal, R's
    unit mismatch enters the period one for one. Four 1u x 84.45u rhigh units give 0.27% sigma,
    and with the tap span (0.39% at 3 sigma) and the comparator's offset difference (8 mV, 0.53%)
    the root sum square was 1.04%, which with the 0.5% systematic margin came to 1.54% against
    the specification's 1.5%. Fix: R's area, not the comparator's offset difference, because the
    comparator's pairs set the loop delay, which sits at 0.94% of its 1.0% at ss_hot_lowrc. R's
    units are 1.4u x 121.2u, twice the area at the same 125 kOhm, so R's share is 0.19% sigma and
    the sum 1.37%. The larger R's distributed capacitance adds about 3 ns a half period, and the
    period error moved by +0.10 to +0.14% at the five corners (-0.23 to +0.17%, osc at b9abbf1).
    Over 30 samples at ss_hot_lowrc on the mismatch-free reference the period error spans -0.33
    to +0.64%, mean +0.14% and sigma 0.25% (`signoff sim signoff/derlo.toml osc --corner
    ss_hot_lowrc --samples 30`). The bench's ideal R and C are now one set of subcircuits with
    mm_ok=0 in benches/reference.spice, shared by osc, start, supply and the model's release run.
67. **The loop delay is timed in the running oscillator.** The loop_delay bench drove tri_i from a
    ramp source through 200 Ohm. The osc bench now times both turns of its settled period itself,
    from tri_i meeting the active tap to drv at mid-swing, and the loop_delay and
    comparator_delay rows and the model read that measurement. The figures agree with the ramp
    bench's within 0.01% of T (0.45% at tt, 0.94% at ss_hot_lowrc). At ss_cold the lower turn
    reads under 1 ns, as the ramp bench's did (item 8): there the comparator's input pulls tap25
    onto the slow triangle before the decision, so the crossing and the decision nearly coincide.
    t_loop takes the worse turn, 18.6 ns there.
68. **The slow ramp's EN went back in time.** The start bench's slow-ramp case reused the EN-pulse
    corners of the case before it, placed 1.25 T after EN, which fall before the 20 us ramp ends at
    every corner but ss_cold. EN's PWL then listed a time earlier than the one before it, and at
    ss_hot_lowrc the run stopped with 'timestep too small' at 7.82 us (found by the ibias runs).
    Fix: the slow case moves the pulse's corners past the end of its run. Figures of that case
    before aa1c9a1 hold only at ss_cold.
69. **The supply check raised vok below 1.2 V.** With a 1 um detector, at a supply under about
    1.15 V its leakage at vb beat the current mirrored from the stack, so vok read high until the
    stack conducted (a transient at ss_hot_lowrc). bias_ok is low there, so no start followed, but
    the output was wrong. Fix: the detector is 2 um long. In the supply_check bench's ramp from 0 V
    vok is low from 1.5 V up to the trip at every corner. Below about 1.2 V at -40 C, where no gate
    of the control switches, it still follows VDD; the start bench's slow ramp shows no early
    release at ss_cold or ff_cold.
70. **The first bias_ok resistor was off centre.** With Rd at 1.64 MOhm the rising trips spanned
    0.92 to 1.89 uA, and ss_hot_lowrc at 3.6 V sat near the 2.0 uA limit, because rhigh's low
    sheet at 125 C sets most of the spread. Fix: six units, 2.46 MOhm, put the corners at 0.56 to
    1.10 uA, near the middle of the 0.4 to 2.0 uA window on a log scale (bias bench).
71. **The trip bench read the ramp's lag.** On a 20 us IBIAS ramp the rise read 13% high and the
    fall 41% low at ss_cold against a 300 us ramp, because the gate line charges slowly at
    sub-uA currents and the detector's load current is small. Fix: 100 us ramps with a 200 ns step
    limit read 1.6% high and 6.5% low.
72. **The comparator floated with EN high and no IBIAS.** Without bias both stage-3 devices were
    off: z sat at 124 mV with no DC path, and a 10 nA push raised it by 3.57 V, which took cmp to
    3.19 V against the control's keeper (nobias bench at tt). A clamp device on z cost 70 ps of
    loop delay at ss_hot_lowrc. A follower from a full-rail node drew 4.5 uA into u2, and a
    diode-fed u2 still let z move 2.7 to 3.7 V. Fix: a copy of the nb current holds node q low while
    the comparator is biased; without bias two long diodes lift q and a 0.3u/10u follower drives
    u2, so Xno holds z low (9 ps of loop delay). z moves under 0.01 V under the push at every
    corner (row nobias_state).
73. **The missing-bias sense ran while disabled.** With EN low, nb is clamped, so the sense read
    no bias and the follower drew current: the disabled current rose to 0.99 uA. Fix: a PMOS on
    enb opens the follower's drain; the off bench reads 0.00027 uA at tt again.
74. **The model ran on built-in values.** A line that did not parse was skipped, and a missing key
    or a missing +derlo_params fell back to round numbers. Fix: each of these, an unknown or a
    repeated key and an unreadable file stop the model with the file and the line or key, and a
    pytest case covers each. The qualifier's testbench had written only R and C, so it now writes
    every key.
75. **The loop delay's search window missed a crossing.** The first cut of the osc bench's turn
    timing searched for the tap crossing from 100 ns before the CLK edge. In one mismatch sample at
    tt the comparator tripped with tri_i 32 mV past tap25, about 100 ns after the crossing, so the
    search found none and the sample gave no figure. Fix: the crossing is taken from the straight
    ramp 400 and 200 ns before the edge, extrapolated to the tap, which gives a time for an offset
    of either sign. Against the tap at the instant of crossing, this moves t_loop by at most
    0.4 ns (loop_delay 0.973% against 0.944% at ss_hot_lowrc).
76. **The supply check's first bench fell back to a transient operating point.** It swept VDD from
    0.2 V by DC, and at ss_cold and ff_cold the first point converged only by ngspice's transient
    fallback, which the sign-off reported in a note (sign-off run at 6acc449). The trips agreed
    with a ramp within 10 mV, but the state at the first point was not a true one. Fix: the bench
    ramps VDD from an all-zero start at 10 mV/us, as the oscillator benches do.
77. **A stopped run passed make sim, crossings and ibias.** A run that stops leaves no line in
    values.csv, so the value check, which read only that file, found nothing wrong, and `make
    ibias` exited 0 with the ss_hot_lowrc start runs stopped (item 68). Fix: the check also fails
    when signoff's table reads 'not measured'; shown on a copy of that stopped run's table.
78. **The model's messages lost a trailing letter.** Icarus reads "\r" in a string as a plain r,
    so the trimming of line ends removed any final r from the line quoted in an error. Fix: the
    carriage return is compared as 8'd13.
79. **The sweep's results always read '-dirty'.** The script named its commit after it had
    rewritten doc/sweep. Fix: it names the commit first.

## bias_ok's current and the missing-bias sense (DR-28, DR-29)

80. **bias_ok drew 1.9 to 2.9 uA of its own.** Above the trip the IBIAS/2 copy pulled d to vss,
    so Rd took VDD/Rd, and the detector load took 0.15 IBIAS on top (sizing runs of derlo_bias
    alone at 4 uA). Fix: an IBIAS/12 copy into 11.5 MOhm, so the branch takes the copy's current
    or VDD/Rd, whichever is less, and no IBIAS load on the detector. With 4 uA in, bias_ok's own
    current is 0.25 and 0.29 uA at tt, 3.0 and 3.6 V (`signoff sim signoff/derlo.toml bias --corner
    tt --at vdd=3.0,3.6` at 282890f). Three problems came with the large Rd:
    - Its line, on the substrate, lagged VDD by up to 0.3 V on a 1 us ramp, the detector read
      the lag as a drop, and bias_ok powered up high. Rd now sits over an n-well on VDD, so that
      its own capacitance follows the supply. Note that the first cut also powered up high, and
      stayed high, with EN tied to VDD and no IBIAS: with no IBIAS its detector load was off as well,
      and nothing pulled det down (sizing run, 1 and 10 us ramps, every corner).
    - The keeper that held det low while bias_ok was low took microamps from the detector at the
      rise, which put the fall at half the rise or below. The detector's load is now two NMOS
      gated by d over a diode: it holds det low while d is near VDD, with or without IBIAS, and is
      off above the trip. The hysteresis comes from a PMOS that shorts 4 of Rd's 28 units while
      bias_ok is low (1 - 24/28 = 14.3% when IBIAS changes slowly; the bench's 100 us ramp, which
      Rd's line lags, about doubles it).
    - Below about 1.5 V of VDD det floats halfway, and the first inverter read it high. Its
      threshold is now near 1 V (PMOS 1u/0.4u, NMOS 0.3u/4u), so bias_ok stays low on 1 us to
      100 us ramps at every corner with no IBIAS (sizing runs).
    After a sudden loss of IBIAS bias_ok falls in 3.3 to 4.9 us, against 2.6 to 6.0 us before
    (sizing runs at 3.3 V, tt, ss_cold, ss_hot and ff_cold), because d now charges through the
    larger Rd.
81. **The comparator's missing-bias sense acted above bias_ok's fall.** Its follower Xcq starts to
    drive u2 (first 1 nA while u2 is low) at IBIAS 0.52 uA at ff_cold and 3.6 V with Xqn at 2u
    (sizing run of the comparator alone), above the 0.42 uA at which the first cut's bias_ok fell
    (nobias at ff_cold, 3.6 V, on the first cut's bias_ok). Its onset follows VDD and the
    NMOS corner, and bias_ok's fall does not. Fix: Xqn at 4u, which halves the onset, and bias_ok's
    smaller hysteresis, which raises its fall. The nobias bench now lets IBIAS fall slowly with the
    oscillator running and reads both crossings: at tt the sense starts at 8.6 and 26.8% of
    bias_ok's fall at 3.0 and 3.6 V (nobias at tt, 282890f).
82. **The falling-IBIAS run stopped at ff_cold.** With a 200 ns step ceiling the nobias bench's
    second run stopped at 3.0 V with 'timestep too small' on the IBIAS node, 1.2 us after EN
    (nobias at ff_cold), the stop of item 7. Fix: the 10 ns ceiling of the osc bench, which
    runs through (about 2.7 minutes for that run).
83. **The start was released near 1 V of VDD on fast ramps.** The start bench's first cut, on the
    control of the first cut, read rst opening at VDD = 1.03 V on the 1 us power-up and 0.97 V on
    the 2 us ramp at tt, with CLK and ph still low (`signoff sim signoff/derlo.toml start --corner
    tt` at 7fc2aa6). This is the design review's DR-27: the supply check's detector node starts
    at 0 V and reads "supply good" until its small current catches up. A count of CLK edges at
    half the final VDD would not see it, so the bench reads VDD at the moment rst opens and
    compares CLK and ph with half the instantaneous VDD. Fix: items 84 and 85.

## The supply check's power-up state, current and hysteresis (DR-27, DR-28, DR-35)

84. **A longer NMOS load powered up "good" and gave too much hysteresis.** The load on vb was a
    chain of NMOS units gated by EN. On a ramp their gate capacitance lifts the chain's inner
    nodes, which share charge into vb and turn the detector on: with 24 units bypassed out of 48,
    vok rose at 1.66 to 1.99 V on 1 to 5 us ramps at tt, under the falling level (sizing runs).
    The 60-unit chain of the first attempt held the current to 0.11 to 0.36 uA but cut it fivefold
    between the two states, and the hysteresis came out 0.41 to 0.63 V, the falling level 1.36 V at
    ss_hot (supply_check at every corner on that attempt). Fix: the load is 14 PMOS units
    with their gates at vss, above two NMOS diodes, and the EN switch sits at the foot. Each PMOS
    unit has about three times the resistance of an NMOS one. Five units are bypassed while okd is
    low, which gives 0.17 to 0.28 V of hysteresis.
85. **The PMOS load held vt back on fast ramps.** Its gate capacitance to vss slows vt, so Xvd saw
    a large drop and vok rose at 1.4 to 1.7 V on 1 to 5 us ramps at tt (sizing runs). Fix: 73 fF
    from vdd to vt and 19 fF from okd to vss. On ramps of 1, 2, 3, 5, 10 and 30 us vok then rises
    above the falling level at tt, ss_hot_lowrc, ss_cold and ff_cold (sizing runs), and
    supply_check_fast reads 0 at all five corners (`signoff sim signoff/derlo.toml supply_check` at every corner, at 930a6e6).
86. **The check missed a fast fall.** Cvt pulls vt down as VDD falls, so Xvd stays on, and with
    no current in the stack nothing pulls okd low: vok stayed high through a 1 us drop to 1.0 V
    held 10 us at every corner, and okd sat above VDD (supply_check's dip case at a9c51ea). In the
    start bench's dip rst still closed at tt, ss_hot and ss_hot_lowrc, where bias_ok fell, and
    stayed open at ss_cold and ff_cold (start_faults 1 there). Tried first: Cvt switched in only
    while okd was low (it ran as a relaxation oscillator at the trip), Cvt coupled through an NMOS
    diode (too little lift on a fast rise), and a fall detector whose node h leaked through an
    NMOS gated by VDD (h drained while VDD was still above 2 V and never reached a threshold).
    Fix: Cg holds VDD's last level less an NMOS threshold, and Xf passes it to h once VDD falls a
    PMOS threshold below that. h turns on Xr, which empties okd, and Xpu, which lifts vt to VDD. h
    leaks through a long diode-connected NMOS, so it settles near a threshold, where Xr holds okd
    against leakage and gives way to Xvd once the stack conducts again. vok now falls in the dip
    at every corner (supply_check_dip 0). Note that the detector also sets the falling level
    where it comes before the stack's own: 1.75 V at ss_hot and ss_hot_lowrc and 2.23 V at
    ff_cold, against 1.70 and 2.18 V, so it depends on the highest VDD since the last dip.
87. **The trip search voided the planted fault.** The bench looked for vok's first rise after
    1.3 V, and with Xvh shorted the check trips at 1.18 V at tt, so every run of the fault gave no
    figure. Fix: the trip is vok's last rise through half of VDD before the top of the ramp. The
    run fails when vok never rises.
88. **The supply check's floors.** The op-amp's gain bench and the comparator's bench were run at
    VDD from 1.4 to 2.6 V at every corner (`signoff sim signoff/derlo.toml gain comp --corner C
    --at vdd=...` at 7fc2aa6). The comparator held its hysteresis under 1 mV at every point,
    down to 1.4 V at tt, ss_hot and ss_hot_lowrc and to 1.6 V at ss_cold and ff_cold. The op-amp's
    least gain was 93, 81 and 80 dB at 1.4 V at tt, ss_hot and ss_hot_lowrc (60 dB at 1.3 V at
    tt). At ss_cold and ff_cold some output levels' operating points came from ngspice's
    transient fallback (ss_cold at 1.8, 2.0 and 2.4 V, ff_cold at 1.6 and 1.8 V), which the sign-off
    counts as no figure, so the floor is taken where every level converged: 2.2 V at ss_cold
    (108 dB) and 2.0 V at ff_cold (104 dB). The rows hold the check's falling level above these
    floors, so its rising trip is above them too.
89. **The changed benches at the specification's crossings.** start, bias, nobias, supply_check and
    supply_trip were run at ss_cold_lowrc and ff_hot_highrc at 3.0 V and at ff_hot_highrc at
    3.6 V (`signoff sim tests/cases/crossings.toml start bias nobias supply_check supply_trip
    --corner ss_cold_lowrc,ff_hot_highrc`, and again with `--at vdd=3.6` at ff_hot_highrc, at
    459a3d0). Every row that holds at every corner is met there. The check trips at 2.73 V and
    falls at 2.55 V at ss_cold_lowrc, and trips at 1.56 V and falls at 1.44 V at ff_hot_highrc,
    where gain and comp at 1.3 to 1.5 V show the op-amp (88 dB at 1.3 V) and the comparator
    (0.15 mV of hysteresis) still working. On the slow fall at 125 C the fall detector's node
    follows VDD down through leakage, so the stack sets the falling level there. The start is
    released at 1.95 V or above at ff_hot_highrc and at 3.0 V at ss_cold_lowrc, with no start
    fault. bias_ok falls at 0.38 to 0.85 uA and the comparator's sense starts at 0.0005 to
    0.22 uA, at most 52% of bias_ok's fall (ff_hot_highrc at 3.6 V, against the row's 70%). The
    first full period after the 20 us ramp is -1.48% from 2RC at ff_hot_highrc at 3.0 V.
90. **The supply check leaked 1.8 uA with EN low.** The clean-clone CI run at 459a3d0 read
    off_current 1.84 uA at tt (limit 1 uA). With EN low the foot switch Xvs is open, but Xvu's
    source sat on the foot switch's node vsw, so the load's current ran from vdd through the
    diodes to vsw and through Xvu, conducting backwards, into okd, which Xvc clamps to vss. No
    bench of the check's own ran with EN low. Tried first: the load's gates on enb instead of vss
    (off_current 17.8 uA at tt, because vt then floats low and Xvd drives okd against the clamp).
    Fix: Xvu's source on vss. The mirror then differs from the diode by the foot switch's few
    millivolts. `signoff sim signoff/derlo.toml off` reads 0.00028 uA at tt and 0.00046 uA at
    ff_cold, and supply_check at tt and ff_cold reads the trip, the falling level and the current
    within 1 mV and 1 nA of the CI run's.

91. **CI outgrew its CPU budget.** The clean-clone CI run at 459a3d0 on two cores took well over
    the 150 CPU-minutes (README, results). The run folders' times put the oscillator sign-off's
    benches at about 188 CPU-minutes: osc 43, bias 38, start 28, nobias 28, supply_trip 19,
    supply_check 15, the rest under 20 together. The additions of this issue cost about 90 of
    them. The bias bench runs its two power-up ramps in each of its 30 mismatch samples as well
    as at the corners, nobias runs its falling-IBIAS case at three supplies a corner, and each
    start run now holds twelve starts. Not done yet: the power-up ramps and the falling-IBIAS case
    as benches of their own, run at the corners only and at the supply that the rows need.

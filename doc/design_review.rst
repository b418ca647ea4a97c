Derlo design review
===================

The plan was reviewed before any circuit existed (DR-1 to DR-12), and its period-error section
again after the first cut (DR-13 to DR-15). A second review of the plan raised two cases. The
landed design, with the op-amp drawn, the model, the logic and the datasheet, was reviewed once
more (DR-16 to DR-24), and so was the plan for drawing the comparator, the ladder and the whole
oscillator (DR-25, DR-26). A review of the bias, start and bench repairs raised DR-27 to DR-36,
of which DR-27 to DR-29, DR-35 and DR-36 are closed here, and DR-30 to DR-34, on the model and the
documents, are still open and on the pending list. Each
finding is listed below with the failing case, its severity, what the design does about it and the
run that shows where it stands. The runs are ``signoff sim signoff/derlo.toml BENCH --corner C``
or the sign-off run (``signoff run signoff/derlo.toml``), and their figures are in the README's
results table. Unmet rows stay on the pending list, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - DR-1
     - Finite GBW: the input error while slewing lengthens each period, +3.6% at ss_hot_lowrc at
       5 MHz.
     - High
     - GBW near 15 MHz in the loop, and a ph-steered feedforward current from a VDD/R replica
       supplies the Miller capacitors' current while the triangle ramps.
     - osc at every corner, rows ramp_error and period_error
   * - DR-2
     - Loop delay beyond the comparator had no budget (0.3 to 0.6% at ss_hot_lowrc).
     - High
     - Drive by a plain inverter chain, break-before-make only on the tap switches, t_loop from
       the tap crossing to drv, 4*t_loop/T at most 1.0%.
     - osc at every corner, row loop_delay (timed in the running oscillator)
   * - DR-3
     - Comparator kickback into a 250 kOhm tap stalls the decision.
     - Medium
     - 2 pF on the outer taps, ref on the comparator's low-swing side, ref driven through the
       tap's own resistance and capacitance in the bench.
     - osc at every corner, rows loop_delay and comparator_delay
   * - DR-4
     - Switching ref between taps dumps charge into vg (+0.25% of period).
     - Medium
     - Antiphase dummy on phb, matched to the comparator's input capacitance.
     - osc at tt with and without the dummy (design notes), osc at every corner
   * - DR-5
     - A ladder power-down switch breaks the tap ratio.
     - Low
     - Equal PMOS head and NMOS foot, each under 1e-4 of the ladder.
     - osc at every corner (duty), vos (ladder part of the offset)
   * - DR-6
     - Start defined only from a clean EN edge: power-up with EN high, a short EN-low pulse and
       a late IBIAS.
     - High
     - Level-sensitive control on EN and bias_ok, rst and ph released together after a settling
       time.
     - start at every corner, rows startup_powerup, startup_late_ibias, startup_en_pulse
   * - DR-7
     - Benches could report a state that is not there (railed operating points, stale values).
     - High
     - DC-only servos with the level held to 5 mV as a row of its own, every op and ac checked
       for a new plot, figures cleared before each point.
     - gain, loop, vos and fbb at every corner (level rows); planted faults servo_level_off and
       loop_level_off
   * - DR-8
     - The well-diode current counted the PSP junction alone, not the vertical PNP.
     - Medium
     - The fbb bench places the kit's pnpMPA at every forward-biased source and bounds the
       emitter current by the op-amp's 2 uA bias.
     - fbb at ss_hot and ss_hot_lowrc, row fbb_diode; well voltages at every corner
   * - DR-9
     - A load on the TRI pin can destabilise the integrator.
     - Medium
     - TRI behind 20 kOhm, the comparator on tri_i, the pin loaded with 3 pF in the benches.
     - loop at every corner, row phase_margin
   * - DR-10
     - Comparator hysteresis counted twice, costing delay at the slow slope.
     - Low
     - No internal hysteresis beyond the cross-coupled loads, the tap steering is the
       hysteresis, t_loop timed from the tap crossing.
     - comp at every corner, row comp_hysteresis; osc, row loop_delay
   * - DR-11
     - The model lacked the terms that set the period.
     - Medium
     - The real-number model (model/derlo_osc.sv) carries R and C, the taps where the triangle
       meets them, the drive switches, Rz, the op-amp's offset, gain, input error while slewing
       and settling at each turn, and the comparator's offset and loop delay at each threshold,
       each from a block run at the corner but the loop delay, which comes from the whole
       oscillator's run there (DR-32, open).
     - model at every corner, rows model_match (tt and ss_hot_lowrc), model_period_error and
       model_period_error_margin (ss_hot_lowrc); planted fault comp_tail_narrow
   * - DR-12
     - The duty budget's ladder share was too small.
     - Medium
     - Ladder quarters of 365 um2, op-amp 3 sigma budget 12 mV.
     - vos over 30 mismatch samples at tt, row vg_offset; vg_offset_corners; duty_mismatch
   * - DR-13
     - A large resistor switched from ph delivers the feedforward microseconds late.
     - High
     - The feedforward is a replica current mirrored down and steered by ph switches into fa or
       fb, which reaches the node about 1.5 ns after ph; no resistor is switched.
     - osc at every corner (eps_mv, row ramp_error), loop (row phase_margin)
   * - DR-14
     - The feedforward's DC part is an offset as large as the ramp error, and a mean of
       abs(sum - vg) books it as ramp error.
     - Medium
     - osc books eps as half the difference of mean(sum - vg) over the falling and rising ramps,
       and prints the mean as sum_offset_mv.
     - osc at every corner (eps_mv, sum_offset_mv); extractor's known-answer tests
   * - DR-15
     - The comparator's offset difference between its thresholds (17 mV at 3 sigma) and its
       speed pull apart.
     - High
     - Larger input pairs and loads at a higher stage-1 current within the supply budget, Rz
       centring the systematic part, the dummy matched again.
     - comp over 30 samples at ss_hot_lowrc, row comp_offset_difference; period_error_mismatch;
       osc, row loop_delay
   * - Second review, case 1
     - The period-error budget left out the tap span and the comparator's offset difference,
       which change the swing one for one.
     - High
     - Budget lines for both (3 sigma root sum square at most 0.66%), the comparator sized for
       offset.
     - osc over 30 mismatch samples at ss_hot_lowrc, row period_error_mismatch
   * - Second review, case 2
     - The phase margin could pass with an ideal vg while the real vg has no capacitor.
     - Medium
     - 2 pF on vg, ratioed with the tap capacitors, and the loop bench drives the op-amp's
       input from the real ladder.
     - loop at every corner, row phase_margin
   * - DR-16
     - bias_ok's pull-up followed VDD and the PMOS corner, so it tripped at 3.83 uA at ff_cold and
       3.6 V, and the oscillator did not start at an IBIAS 5% low.
     - High
     - bias_ok compares a copy of IBIAS/12 across an 11.5 MOhm rhigh line with a PMOS detector on
       VDD, so the trip is about 12·|Vgs|/Rd and does not follow VDD. Shorting 4 of Rd's 28 units
       while bias_ok is low gives about 14% hysteresis when IBIAS changes slowly. With EN high and
       no IBIAS, the comparator holds z low through a missing-bias sense, so nothing fights the
       control's keeper.
     - bias at every corner at 3.0 and 3.6 V and over 30 samples, rows bias_trip,
       bias_trip_high_supply, bias_trip_mismatch and bias_hysteresis; nobias, row nobias_state;
       make ibias (osc and start at 3.2 and 4.8 uA, every corner)
   * - DR-17
     - On a slow supply ramp with EN tied to VDD, the integrator was released near 1.7 V, where
       the op-amp does not work, and the first full period came out 16 to 29% short.
     - Medium
     - A supply check in the control holds the start until VDD carries a PMOS and two NMOS
       thresholds (2.3 V at tt, 2.7 V at ss_cold). The half period in which the ramp ends is
       still shortened by the ramp itself, which the datasheet states.
     - start at every corner with a 20 us ramp, row startup_slow_ramp; a 1 ms ramp in make
       crossings (design notes, items 61 and 65)
   * - DR-18
     - The mismatch run's ideal R drew a mismatch of its own, unrelated to the IP's R.
     - Medium
     - The ideal R, C and Rz are one set of bench subcircuits with mm_ok=0, so they keep the
       kit's sampled mean and no random part. R's own mismatch now counts, and R's units have
       twice the area to keep the 3 sigma sum within 1.5%.
     - osc over 30 samples at ss_hot_lowrc, row period_error_mismatch (design notes, item 66)
   * - DR-19
     - The loop-delay bench drove tri_i from an ideal ramp.
     - Medium
     - t_loop is timed in the running oscillator at both turns of a settled period, and the
       comparator_delay row and the model take the same measurement.
     - osc at every corner, rows loop_delay and comparator_delay; model
   * - DR-20
     - The drawn op-amp's ICT mirror is not common-centroid, and the layout script checks no
       placement.
     - Medium
     - Not fixed yet: the op-amp's redraw with the comparator's and the ladder's layouts.
     - open, listed under whole_layout in the pending list
   * - DR-21
     - The model ran on a garbled or missing parameter file with built-in values.
     - Medium
     - A line that does not parse, a missing or unknown key and a missing file each stop the
       model with the file and line; the built-in values are gone.
     - the model's pytest cases
   * - DR-22
     - READY was unknown while reset was held from time zero.
     - Medium
     - clear_n from always_comb, and the reset test runs a second start with reset low from time
       zero.
     - qual_reset (170 unknowns on the RTL before the fix), qual, qual_flow
   * - DR-23
     - The datasheet claimed more than the runs showed.
     - Low
     - The opening gives the mismatch range beside the corner range, clk_out's cut pulses are
       stated, and every figure names its run.
     - read against the sign-off run of the README
   * - DR-24
     - The model was matched at one corner only.
     - Medium
     - The model bench prints the turn steps' share of the period and matches the transistors at
       ss_hot_lowrc as well.
     - model, row model_match at tt and ss_hot_lowrc
   * - DR-25
     - Drawing the comparator spends the loop delay's margin (0.3 ns a fF on y1 and y2).
     - Medium
     - Not fixed yet: a wiring budget and a trial placement come with the comparator's layout.
     - open, listed under whole_layout in the pending list
   * - DR-26
     - Extracting the whole oscillator at every corner would push CI past its time.
     - Low
     - Not fixed yet: the whole oscillator's extraction runs at ss_hot_lowrc in CI and at the
       other corners as a make target, when it is built.
     - open, listed under whole_layout in the pending list
   * - DR-27
     - The supply check powered up reading "supply good", and on 4 and 6 us supply ramps at
       ss_hot_lowrc CLK pulsed near 1.1 V of VDD.
     - High
     - The check's detector node is held at VSS by a capacitor and its stack's top is lifted
       with VDD by another, so it powers up reading "supply low", with 0.12 to 0.23 V of
       hysteresis. A fall detector empties it when VDD dips fast. bias_ok powers up low as
       well, from a resistor line over an n-well on VDD.
     - start at every corner (supply ramps of 1, 2, 4, 6, 10 and 20 us, a VDD dip, an IBIAS loss),
       rows release_vdd_CORNER, start_faults, startup_ramps, startup_dip and startup_ibias_loss;
       supply_check, rows supply_check_fast and supply_check_dip; bias, row bias_ok_powerup
   * - DR-28
     - bias_ok's own branches drew 1.9 to 2.9 uA and the supply check 0.46 to 1.6 uA.
     - Medium
     - An IBIAS/12 copy into an 11.5 MOhm Rd, with a detector load gated by d, leaves bias_ok 0.17
       to 0.38 uA. The check's load is 14 long PMOS units, which leave it 0.16 to 0.42 uA.
     - bias and supply_check at every corner at 3.0 and 3.6 V, rows bias_ok_current and
       supply_check_current; osc at tt, row supply_budget
   * - DR-29
     - At ff_cold and 3.6 V the comparator's missing-bias sense acted above bias_ok's fall.
     - Medium
     - The sense's NMOS is twice as wide, and bias_ok's fall is higher. The sense now starts at 1
       to 29% of bias_ok's fall.
     - nobias at every corner at 3.0 and 3.6 V (IBIAS falling slowly with the oscillator
       running), rows bias_loss_order and bias_loss_margin
   * - DR-30
     - The model never clocks with EN tied high from time zero.
     - High
     - Not fixed yet.
     - open, listed under model_dropin in the pending list
   * - DR-31
     - The model accepts a parameter of '.' as 0, and values outside their physical range.
     - Medium
     - Not fixed yet.
     - open, listed under model_param_ranges in the pending list
   * - DR-32
     - The model's loop delay comes from the oscillator run that model_match compares it with.
     - Medium
     - Not fixed yet.
     - open, listed under model_loop_delay in the pending list
   * - DR-33
     - The model has two of the IP's six pins and does not stop on a bias or supply loss.
     - Medium
     - Not fixed yet.
     - open, listed under model_dropin in the pending list
   * - DR-34
     - Some ranges in the datasheet and the README do not cover every run made on the tree.
     - Low
     - Not fixed yet.
     - open, listed under doc_ranges in the pending list
   * - DR-35
     - No row judged the first period after a slow ramp, and the supply check's trip had no lower
       bound.
     - Medium
     - A row on the slow ramp's first period, and a floor at each corner on the check's rising and
       falling levels, the lowest supply at which that corner's op-amp and comparator work. A
       planted fault shorts one device of the check's stack.
     - start at every corner, row slow_ramp_first_period; supply_check at every corner, rows
       supply_check_floor_warm, supply_check_floor_ss_cold and supply_check_floor_ff_cold;
       supply_trip over 30 samples, rows supply_check_trip_mismatch (ss_cold) and
       supply_check_floor_mismatch (ff_cold); the planted stack short, caught by
       supply_check_floor_warm
   * - DR-36
     - EN came from an ideal source in every bench, and the jitter bench kept its own R.
     - Low
     - EN reaches the IP through a bench inverter on VDD and a 1 kOhm resistor in every bench.
       The start bench's EN-low pulse falls 10 ns before a turn. The jitter bench uses the shared
       reference's R.
     - every bench that drives EN; start, row startup_en_pulse

Case 1 in detail
----------------

The tap span (tap75 less tap25) is half the ladder, so a relative error of the span is the same
relative error of the period. With 16 rhigh units of 1 um x 91.2 um, four to a quarter, and the
kit's matching of 5%·um, a quarter has sigma 0.26% and the span's share 0.13%, which is 0.39% of
the period at 3 sigma (arithmetic on the kit's figure). The comparator decides the upper threshold
with its NMOS pair and the lower one with its PMOS pair, so their offsets are independent and only
their difference changes the swing: 1 mV of difference is 0.067% of the period at 3.0 V.

# Derlo

Derlo is a 100 kHz integrating RC relaxation oscillator IP on IHP SG13G2, built of sg13_hv devices
only, for the watchdog and sensor-sequencer timebase of a microcontroller. It runs from one supply
of 3.0 to 3.6 V, takes a 4 uA bias current and an enable pin, and gives a full-swing clock and,
for test, its triangle. Its main figure is the period error against 4·k·R·C = 2RC (the kit's rhigh
R of 500 kOhm and cap_cmim C of 10 pF at the same corner), within ±1.5% from -40 to 125 C. Its
integrator op-amp is a class AB two-stage amplifier of improved composite transistors: self-cascode
arrays whose PMOS parts are forward-body-biased through an augmented-DTMOS device, after
"Rail-to-Rail Input/Output Bulk Driven Class AB Operational Amplifier with Improved Composite
Transistors" (Rodovalho, Rodrigues, Aiello), sections 2 to 4.

Every block is on transistors. The op-amp is drawn (layout/opamp.py) and every bench that holds it
simulates its extracted netlist; the other blocks are schematics with estimated wire loads. A
level shifter and a clock qualifier bring the clock to the core's 1.2 V supply, and a real-number
model stands for the oscillator in SoC simulation. The user guide, with the pins, the operating
conditions, the electrical characteristics and the area, is the datasheet, doc/datasheet.md. What
is not met or not built yet is on the pending list, `signoff/pending`, which every sign-off run
prints.

## Block diagram

```
  derlo_ladder: 16 rhigh units; tap75, vg and tap25 each hold 2 pF to the rails
  VDD ── head ── R ── tap75 ── R ── vg ── R ── tap25 ── R ── foot ── VSS
                        │           │            │
                        └── tap switches by ph, antiphase dummy by phb ──► ref
                                    │
                                    ▼ +
  ph ──► drive ──► drv ── R 500k ── sum ──► - derlo_opamp ──► tri_i ── 20k ──► TRI
                                     │                          │
                                     ├── C 10 pF ── bot ── Rz ──┤
                                     └────── rst switch ────────┘
                                                                │
                                      ref ──► - derlo_comp + ◄──┘
                                                  │ cmp
                                                  ▼
  EN, bias_ok, VDD check ──► derlo_ctl ──► ph, phb, rst  ph ──► derlo_buf ──► CLK
  IBIAS ──► derlo_bias (EN) ──► ib_opa, ib_cmp, bias_ok
```

The drive puts R at VDD or VSS by ph. The op-amp holds `sum` at vg = VDD/2, so tri_i ramps at
VDD/(2RC). The comparator steers ref to the 0.75 VDD tap while the triangle rises and to the
0.25 VDD tap while it falls, so each half period is RC and T = 2RC, free of VDD to first order.
The loop's delay and the op-amp's input error while slewing add a fixed time at each turn. Rz
(1.5 kOhm of rsil) offsets tri_i from the capacitor by the charging current times Rz, so tri_i meets
each threshold Rz·C early and takes that time back. CLK is ph buffered and rises at the upper
crossing.

| cell | file | what it is |
|---|---|---|
| derlo_osc | blocks/osc.spice | the top; it only wires the leaves |
| derlo_opamp | blocks/opamp.spice, layout/opamp.py | integrator op-amp: gate-driven PMOS pair, NMOS self-cascode sinks, PMOS ICT mirror, compact class AB output, cascoded Miller; drawn |
| derlo_comp | blocks/comp.spice | continuous-time two-stage comparator, complementary input pairs; its output held low while it has no bias |
| derlo_ladder | blocks/ladder.spice | threshold ladder, tap switches with antiphase dummy, drive inverters |
| derlo_rc | blocks/rc.spice | R, C, delay compensation Rz, reset switch, 20 kOhm to TRI |
| derlo_bias | blocks/bias.spice | enable switch at the IBIAS pin, cascode ICT mirror bank, bias_ok from an IBIAS/12 copy across an 11.5 MOhm rhigh line (over an n-well on VDD) into a PMOS detector, with hysteresis from a switched part of the line |
| derlo_ctl | blocks/ctl.spice | level-sensitive enable and start control, supply check (powers up reading "supply low", with hysteresis and a fast-fall detector), settling timer |
| derlo_buf | blocks/buf.spice | clock buffer |
| derlo_ls | blocks/ls.spice | level shifter of CLK from VDD to the core supply VDDC |
| derlo_qual | rtl/derlo_qual.sv, flow/qual | clock qualifier at VDDC: READY after the first full period, glitch-free gate |
| derlo_osc model | model/derlo_osc.sv | real-number SystemVerilog model of the oscillator |

The op-amp's layout is a core of unit devices in rows, 110.9 um x 164.2 um, with an area of
18,214 um2 (derlo_opamp.area_um2 of `signoff run signoff/opamp.toml`). The plot
doc/opamp_layout.png is made from it by layout/plot.py.
The input pair is a common-centroid array over two rows with a dummy at each end of each row. The
ICT mirror's and the NMOS sinks' halves are interdigitated between dummies. Each forward-biased
array sits in its own n-well (wla, wlb, wop) with its own tap, joined to its protection device.

The op-amp's changes from the reference paper, each with its reason, are in the datasheet.

## Tools this project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: `signoff run
  signoff/opamp.toml` judges the drawn op-amp (DRC, LVS, extraction, its gain) and `signoff run
  signoff/derlo.toml` runs every row of the oscillator. Only a last line of **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that all that failed is on the pending list, and the design is
  not signed off.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT, KLayout (the op-amp's layout script), and
  Magic and Netgen (the sign-off's extraction and LVS).
- python3 with numpy, scipy and pytest, for the period and duty extractor (tools/osc_extract.py)
  and its tests, and the model bench (tools/model_bench.py). `make` installs them where they are
  missing. `make sweep` and `make plots` also install matplotlib.
- Icarus Verilog, for the model and the qualifier's testbenches, and OpenROAD with the kit's stock
  flow in $FLOW_HOME (platform ihp-sg13g2), for the qualifier's flow (flow/qual/run.sh).

The specification asks for two of the kit's rules to be measured: LU.b (every N+ area outside a
well within 20 um of a substrate tie) and the wide-line spacing rules of Metal1 to TopMetal2. Both
are in the kit's KLayout deck, which `signoff run` applies to every drawn block, and the project
writes no check of its own for what the sign-off checks. So no script of the project measures them.

## Commands

    make sim        # the oscillator at typical: period error, duty, first full period, current
    make test       # the extractor's tests, the op-amp's layout, then both sign-off runs
    make layout     # draw the op-amp: build/layout/derlo_opamp.gds
    make crossings  # each block's bench at the crossings of the ranges, and a 1 ms supply ramp (outside CI)
    make ibias      # the oscillator and its starts with IBIAS at 3.2 and 4.8 uA (outside CI)
    make qual       # the qualifier's testbench and reset test around the model
    make qual-flow  # the qualifier's flow to routing, with its slack and violations
    make sweep      # the model over temperature and 200 offset samples (outside CI): doc/sweep
    make plots      # the datasheet's loop gain and layout plots

`make sim` runs `signoff sim signoff/derlo.toml osc --corner tt --samples 0`. It prints every row
of that bench, and exits non-zero only when a run gives no value, so a missed row is printed and
does not fail it. `make test` exits non-zero when a test, the layout, a simulation or a check that
is not on the pending list fails. `.ci/run` installs what it uses and runs `make test`.

## Results

The figures below are from the sign-off runs that `.ci/run` made on a clean clone of this tree
(`signoff run signoff/opamp.toml`, then `signoff run signoff/derlo.toml`), commit 459a3d0. The
op-amp is simulated from its extracted netlist (C only) in every bench that holds it; every other
block is a schematic with estimated wire loads, so a row that holds the whole oscillator is judged
on a mixed netlist (the sign-off calls it "met on the schematic"). Rows on the op-amp alone
(opamp_gain, opamp_level) are extracted, the model rows come from the real-number model with its
parameters from block runs and its loop delay from the whole oscillator's run at that corner, and
the qualifier's rows from its RTL and its routed layout. Corners
are those of the locked limits: tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C, high R and C),
ss_hot_lowrc (3.0 V, 125 C, low R and C), ss_cold (3.0 V, -40 C, high R and C), ff_cold (3.6 V,
-40 C, low R and C). A dash is a corner where the row is not judged.

The op-amp's sign-off ends in SIGNOFF PASS. The oscillator's ends in SIGNOFF FAIL on one row:
off_current read 1.84 uA at tt with EN low, against 1 uA. The supply check of this issue leaked
there: with EN low its foot switch is open, but the mirror Xvu, whose source sat on the foot
switch's node, carried the load's current into the clamped detector node. Every other row held.
The fix (Xvu's source on VSS, commit after 459a3d0) came after that run. `signoff sim` on the
fixed tree gives off_current 0.00028 uA at tt and 0.00046 uA at ff_cold, and the supply check's
figures within 1 mV of those above (design notes, item 90). The clean-clone CI run of c10f620,
which holds the fix and changes only documents beyond it, ends both sign-offs in SIGNOFF PASS,
with off_current at 0.00028 uA at tt; the table below is still that of 459a3d0's run and was not
compared row by row with it.

| row | limit | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| period_error, % | ±1.5 | +0.01 | -0.23 | +0.09 | +0.05 | +0.17 |
| period_error_margin (stretch, project), % | ±0.5 | +0.01 | -0.23 | +0.09 | +0.05 | +0.17 |
| period_error_typical (stretch), % | ±0.5 | +0.01 | – | – | – | – |
| period_error_mismatch (project), 30 samples, % | ±1.5 | – | – | -0.39 to +0.65 | – | – |
| duty, % | 49 to 51 | 49.89 | 49.90 | 49.89 | 49.92 | 49.87 |
| duty_mismatch, 30 samples, % | 49 to 51 | 49.70 to 50.35 | – | – | – | – |
| supply_sensitivity, % | ≤ 0.5 | 0.044 | – | – | – | – |
| startup, us | ≤ 30 | 14.35 | 15.70 | 7.87 | 23.15 | 11.27 |
| supply_current, uA | ≤ 140 | 64.0 | – | – | – | – |
| supply_budget (project), uA | ≤ 70 | 64.0 | – | – | – | – |
| off_current (project), uA | ≤ 1 | 1.84 (missed) | – | – | – | – |
| opamp_gain (extracted), dB | ≥ 80 | 102.9 | 100.1 | 99.2 | 103.3 | 103.3 |
| opamp_gain_typical (stretch, extracted), dB | ≥ 100 | 102.9 | – | – | – | – |
| phase_margin, deg | ≥ 55 | 65.9 | 68.0 | 64.7 | 67.1 | 63.5 |
| ramp_error (project, DR-1), mV | ±1.2 | -0.60 | -0.52 | -0.02 | -0.43 | -0.69 |
| loop_delay (project, DR-2, DR-19), % of T | ≤ 1.0 | 0.46 | 0.53 | 0.97 | 0.48 | 0.53 |
| comparator_delay (project), ns | ≤ 20 | – | 13.2 | 11.9 | – | – |
| comp_offset_difference (project, DR-15), mean ± 3 sigma of 30 samples, mV | ±8 | – | – | -2.4 to +2.6 | -6.5 to +6.1 | – |
| comp_hysteresis (project, DR-10), mV | ≤ 1 | 0.078 | 0.097 | 0.091 | 0.082 | 0.062 |
| vg_offset_corners (project, DR-12), mV | ±30 | -7.9 | -7.8 | -11.5 | -4.7 | -9.3 |
| vg_offset (project, DR-12), 30 samples, mV | ±30 | -15.2 to +10.3 | – | – | – | – |
| fbb_diode (project, DR-8), % | ≤ 1 | – | 0.013 | 0.013 | – | – |
| startup_powerup (project, DR-6), us | ≤ 30 | 15.09 | 16.46 | 8.59 | 23.88 | 11.96 |
| startup_late_ibias (project, DR-6), us | ≤ 30 | 20.03 | 21.31 | 13.54 | 28.63 | 17.00 |
| startup_en_pulse (project, DR-6), us | ≤ 30 | 14.35 | 15.68 | 7.83 | 23.14 | 11.27 |
| startup_slow_ramp (project, DR-17), us from VDD at 3.0 V | ≤ 30 | 11.08 | 10.09 | 1.84 | 21.75 | 8.36 |
| startup_ramps (project, DR-27), us from VDD at 3.0 V, longest of the 2 to 10 us ramps | ≤ 30 | 13.97 | 15.16 | 7.29 | 22.86 | 10.98 |
| startup_dip (project, DR-27), us from VDD's return | ≤ 30 | 14.09 | 15.43 | 7.56 | 22.99 | 10.95 |
| startup_ibias_loss (project, DR-27), us from IBIAS's return | ≤ 30 | 14.31 | 15.60 | 7.89 | 22.77 | 11.31 |
| slow_ramp_first_period (project, DR-35), % from 2RC | ±3 | -0.68 | -0.99 | -0.62 | +0.06 | -0.79 |
| start_faults (project, DR-27), early CLK or ph, rst left open | 0 | 0 | 0 | 0 | 0 | 0 |
| release_vdd_CORNER (project, DR-27), least VDD as rst opens, V | ≥ 2.10, 1.74, 1.74, 2.54, 2.22 | 2.75 | 2.45 | 2.27 | 3.00 | 2.72 |
| supply_check_trip (project, DR-17), V | ≤ 2.9 | 2.31 | 1.98 | 1.98 | 2.73 | 2.35 |
| supply_check_floor_CORNER (project, DR-35), falling level, V | ≥ 1.4, 1.4, 1.4, 2.2, 2.0 | 2.11 | 1.75 | 1.75 | 2.54 | 2.23 |
| supply_check_hysteresis (project, DR-27), V | 0.1 to 0.3 | 0.208 | 0.232 | 0.227 | 0.193 | 0.124 |
| supply_check_current (project, DR-28), 3.0 and 3.6 V, uA | ≤ 0.5 | 0.21, 0.33 | 0.16, 0.24 | 0.16, 0.24 | 0.22, 0.35 | 0.27, 0.42 |
| supply_check_fast (project, DR-27), early rises on a 1 us ramp | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_check_dip (project, DR-27), dip to 1.0 V missed | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_check_trip_mismatch (project, DR-35), 30 samples, V | ≤ 2.9 | – | – | – | 2.70 to 2.78 | – |
| supply_check_floor_mismatch (project, DR-35), falling level, 30 samples, V | ≥ 2.0 | – | – | – | – | 2.21 to 2.26 |
| bias_trip (project, DR-16), IBIAS at 3.0 V, ramped 2.5 uA in 100 us, uA | 0.4 to 2.0 | 0.80 | 0.65 | 1.02 | 0.72 | 0.98 |
| bias_trip_high_supply (project, DR-16), IBIAS at 3.6 V, ramped 2.5 uA in 100 us, uA | 0.4 to 2.0 | 0.85 | 0.71 | 1.11 | 0.75 | 1.04 |
| bias_trip_mismatch (project, DR-16), 30 samples at 3.6 V, ramped 2.5 uA in 100 us, uA | 0.4 to 2.0 | – | – | 1.064 to 1.140 | – | – |
| bias_hysteresis (project, DR-16), 3.0 and 3.6 V, IBIAS ramped 2.5 uA in 100 us, % | ≥ 10 | 30.4, 29.6 | 34.7, 33.4 | 24.0, 23.2 | 38.6, 36.8 | 26.0, 25.4 |
| bias_ok_current (project, DR-28), 3.0 and 3.6 V, uA | ≤ 0.5 | 0.25, 0.29 | 0.24, 0.29 | 0.36, 0.38 | 0.17, 0.21 | 0.28, 0.33 |
| bias_ok_powerup (project, DR-27), ramps on which bias_ok rises early | 0 | 0 | 0 | 0 | 0 | 0 |
| nobias_state (project, DR-6), faults with EN high and no IBIAS | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_loss_order (project, DR-29), 3.0 and 3.6 V | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| bias_loss_margin (project, DR-29), sense onset over bias_ok's fall, 3.0 and 3.6 V, % | ≤ 70 | 6.8, 26.7 | 8.2, 27.5 | 4.6, 15.5 | 0.1, 21.8 | 7.9, 29.2 |
| opamp_level, loop_level, vos_level, fbb_level (project, DR-7), mV | ≤ 5 | under 0.01 | under 0.01 | under 0.01 | under 0.01 | under 0.01 |
| drive_switch (project), Ohm | < 2000 | 70 | 109 | 109 | 84 | 50 |
| ls_duty_shift (project), % | ±0.2 | +0.015 | +0.021 | +0.021 | +0.021 | +0.011 |
| model_match (project, model, DR-24), % | ≤ 0.5 | 0.047 | – | 0.084 | – | – |
| model_period_error (project, model), % | ±1.5 | +0.06 | -0.20 | +0.17 | +0.07 | +0.25 |
| model_period_error_margin (project, model), % | ±0.5 | – | – | +0.17 | – | – |
| qual_bench, qual_reset (project, RTL), failed checks, unknown outputs | 0 | 0 | – | – | – | – |
| flow_drc_violations, flow_antenna_violations, flow_unrouted_nets (project, routed) | 0 | 0 | – | – | – | – |
| setup_slack_slow, setup_slack_fast (project, routed, 1 us clock, 5% derate), ns | ≥ 0 | 499.5 | – | – | – | – |
| hold_slack_slow, hold_slack_fast (project, routed, 5% derate), ns | ≥ 0 | 0.306 | – | – | – | – |

The op-amp alone (`signoff run signoff/opamp.toml`) passes DRC (the kit's KLayout deck, LU.b and
the wide-line spacing rules included) and LVS, with an area of 18,214 um2; its gain row there reads
the same figures as opamp_gain. The planted faults are caught: an input-pair drain wired to the
other side (LVS), a ladder unit a tenth as long (vg_offset_corners), a comparator tail a tenth as
wide (the model's period error at ss_hot_lowrc, model_period_error_margin), the shared DC servo
off its level, held against both its rows (opamp_level, loop_level), READY raised a period early
in the qualifier (qual_bench), and one diode of the supply check's stack shorted
(supply_check_floor_warm). The qualifier's rows are judged once (its benches have no corner); the
sign-off prints them at tt.

Runs outside CI, recorded in the design notes: the changed benches (start, bias, nobias,
supply_check, supply_trip) at the specification's crossings, ss_cold_lowrc and ff_hot_highrc at
3.0 V and ff_hot_highrc at 3.6 V, with every row that holds at every corner met there (item 89),
and the op-amp's and the comparator's benches at low VDD for the supply check's floors (item 88).
`make ibias`, `make crossings` and `make sweep` were last run before this issue's changes to the
bias bank, the comparator's missing-bias sense and the control (at 6f0fcd6 and 6acc449, recorded in
the design notes), and wait for the drawn tree.

`time bash .ci/run` on a clean clone of commit 459a3d0 with an empty HOME and CI=true, confined to
two of this machine's cores as a 2-core CI machine would be (`taskset -c 0,1`): 108 min 13 s of
wall time and 212 CPU-minutes of user time, against the limits of 150 CPU-minutes and CI's 120
minutes of wall time, and it exits non-zero on off_current. The six planted faults were caught
(414 s). Other runs used cores 2 to 7 during it. The same confined run on a clean clone of
c10f620, with an empty HOME (CI unset; nothing in the tree reads it) and no other run on the
machine's cores, took 154 min 45 s of wall time and 303 CPU-minutes of user time and exited 0
(the oscillator's six planted faults caught in 576 s). Its run folders put every bench about 1.5
times longer than at 459a3d0 (osc 65, bias 56, nobias 43, start 41 minutes), though the only
netlist change between the two commits is the supply check's Xvu (its source moved to VSS). The CPU time is over its limit on this machine, mostly from the start, bias, nobias, supply_check
and supply_trip benches (design notes, item 91), and is not fixed yet. The sign-off runs' logs
are in build/signoff/opamp and build/signoff/derlo; the per-sample figures of the mismatch rows are
in build/signoff/derlo/spec/values.csv.

## Design review

The design review's findings DR-1 to DR-36 and the second review's two cases are in
doc/design_review.rst, one row each with the run that covers it, or with the issue that is still
to close it (DR-20, DR-25 and DR-26 with the drawing of the comparator and the ladder, DR-30 to
DR-34 with the model and the documents). Each design failure met so far,
with its cause and fix, is in doc/design-notes.md.


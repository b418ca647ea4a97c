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

This is the first cut: every block on transistors (schematic), no layout yet. What is not met or
not built yet is on the pending list, `signoff/pending`, which every sign-off run prints.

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
                                     ├────── C 10 pF ───────────┤
                                     └────── rst switch ────────┘
                                                                │
                                      ref ──► - derlo_comp + ◄──┘
                                                  │ cmp
                                                  ▼
  EN, bias_ok ──► derlo_ctl ──► ph, phb, rst             ph ──► derlo_buf ──► CLK
  IBIAS ──► derlo_bias (EN) ──► ib_opa, ib_cmp, bias_ok
```

The tap and vg capacitors form a divider ratioed like the resistors. R, C, the reset switch and
the 20 kOhm are derlo_rc. The drive puts R at VDD or VSS by ph; the op-amp holds `sum` at vg = VDD/2,
so tri_i ramps at VDD/(2RC); the comparator steers ref to the 0.75 VDD tap while the triangle rises
and to the 0.25 VDD tap while it falls, so each half period is RC and T = 2RC, free of VDD to
first order. CLK is ph buffered: it rises at the upper crossing.

| cell | file | what it is |
|---|---|---|
| derlo_osc | blocks/osc.spice | the top; it only wires the leaves |
| derlo_opamp | blocks/opamp.spice | integrator op-amp: gate-driven PMOS pair, NMOS self-cascode sinks, PMOS ICT mirror, compact class AB output, cascoded Miller |
| derlo_comp | blocks/comp.spice | continuous-time two-stage comparator, complementary input pairs |
| derlo_ladder | blocks/ladder.spice | threshold ladder, tap switches with antiphase dummy, drive inverters |
| derlo_rc | blocks/rc.spice | R, C, reset switch, 20 kOhm to TRI |
| derlo_bias | blocks/bias.spice | cascode ICT mirror bank, enable, bias_ok |
| derlo_ctl | blocks/ctl.spice | level-sensitive enable and start control, settling timer |
| derlo_buf | blocks/buf.spice | clock buffer |

## Tools this project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: `signoff run
  signoff/derlo.toml` runs every check, and only a last line of **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means that all that failed is on the pending list: the design is not signed off.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT; python3 with numpy, scipy and pytest (the
  period and duty extractor, tools/osc_extract.py, and its tests).

## Commands

    make sim     # the oscillator at typical: period error, duty, first full period, current
    make test    # pytest (the extractor's known-answer tests), then signoff run signoff/derlo.toml

`make sim` runs `signoff sim signoff/derlo.toml osc --corner tt --samples 0`. `make test` takes
tens of minutes on 8 cores (60 of its oscillator runs are mismatch samples); `.ci/run` installs
what it uses and runs `make test`.

## Results

The figures below are from the sign-off run (`signoff run signoff/derlo.toml`) that `.ci/run`
made on a clean clone of this tree, on the schematic: no block is drawn yet, so the rows that the
specification judges extracted are judged on the schematic here. Corners are those of the locked limits: tt (3.3 V, 27 C), ss_hot (3.0 V,
125 C, high R and C), ss_hot_lowrc (3.0 V, 125 C, low R and C), ss_cold (3.0 V, -40 C), ff_cold
(3.6 V, -40 C). A dash is a corner where the row is not judged.

| row | limit | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|
| period_error | ±1.5 % | 0.85 | 1.09 | **2.09** | 0.40 | 0.83 | unmet at ss_hot_lowrc (pending) |
| period_error_at_tt (project) | ±1.5 % at tt | 0.85 | – | – | – | – | met |
| period_error_typical (stretch) | ±0.5 % at tt | **0.85** | – | – | – | – | missed; a stretch row gates nothing (on the pending list) |
| duty | 49 to 51 % | 49.91 | 49.92 | 49.92 | 49.93 | 49.91 | met |
| duty_mismatch, 30 samples | 49 to 51 % | 49.63 to 50.23 | – | – | – | – | met |
| period_error_mismatch (project), 30 samples | ±1.5 % | – | – | **1.26 to 2.91** (29 of 30 outside) | – | – | unmet (pending) |
| startup (osc, EN at 1 us) | ≤ 30 us | 14.84 | 16.19 | 8.30 | 23.40 | 12.04 | met |
| supply_current | ≤ 140 uA | 61.5 | – | – | – | – | met |
| supply_budget (project) | ≤ 70 uA | 61.5 | – | – | – | – | met |
| supply_sensitivity | ≤ 0.5 % | 0.043 | – | – | – | – | met |
| opamp_gain (schematic) | ≥ 80 dB | 104.7 | 101.7 | 101.7 | 104.5 | 105.7 | met |
| opamp_gain_typical (stretch) | ≥ 100 dB | 104.7 | – | – | – | – | met |
| phase_margin (schematic) | ≥ 55 deg | 74.6 | 76.9 | 72.3 | 76.8 | 71.4 | met |
| opamp_level (project, DR-7), gain bench, mV | ≤ 5 mV | 0.0069 | 0.0073 | 0.0073 | 0.0072 | 0.0079 | met |
| loop_level (project, DR-7), loop bench, mV | ≤ 5 mV | 0.0005 | 0.0005 | 0.0007 | 0.0002 | 0.0005 | met |
| ramp_error (project, DR-1) | ≤ 1.2 mV | **3.04** | **3.50** | **6.04** | **2.11** | **3.58** | unmet (pending) |
| loop_delay (project), share of T | ≤ 1.0 % | 0.53 | 0.59 | **1.046** | 0.50 | 0.62 | unmet at ss_hot_lowrc (pending) |
| t_loop, ns (information) | – | 13.3 | 16.2 | 14.1 | 20.3 | 12.3 | – |
| comparator_delay (project) | ≤ 20 ns | – | 15.0 | 12.9 | – | – | met |
| startup_powerup (project, DR-6) | ≤ 30 us | 14.91 | 16.31 | 8.46 | 23.49 | 11.81 | met |
| startup_late_ibias (project, DR-6) | ≤ 30 us | 19.54 | 20.92 | 13.03 | 28.11 | 16.62 | met |
| startup_en_pulse (project, DR-6) | ≤ 30 us | 14.54 | 15.92 | 8.03 | 23.12 | 11.63 | met |

The mean supply current is 57 to 65 uA over the corners (osc bench). Figures in bold miss their
limit; every such row is on the pending list with its reason. The per-sample figures of the
mismatch rows are in the sign-off run's log (build/signoff/derlo).

## Design review

The plan's design review raised DR-1 to DR-12. Each is listed with the run that shows where it
stands or the issue still to close it. The second review's cases are in doc/design_review.rst;
each design failure met so far, with cause and fix, is in doc/design-notes.md.

| finding | what the design does | run that shows it, or issue still to close it |
|---|---|---|
| DR-1 ramp error from finite GBW while slewing | op-amp GBW aimed at 15 MHz or more; osc prints eps_mv | osc bench, ramp_error row: 2.1 to 6.0 mV against 1.2 mV, **unmet**; GBW alone cannot reach it. The ph-switched feedforward current is the next issue (pending: ramp_error, feedforward) |
| DR-2 loop delay beyond the comparator had no budget | drv driven from ph by a plain inverter chain, no dead time; break-before-make only on the tap switches | loop_delay bench, every corner: 0.50 to 0.62 % of T, 1.046 % at ss_hot_lowrc (**unmet** there, pending loop_delay; the comparator's redesign is the next issue) |
| DR-3 comparator kickback into a high-resistance tap | 2 pF on the outer taps; ref on the comparator's low-swing side | loop_delay bench drives ref through the tap's own resistance and 2 pF at every corner (as DR-2) |
| DR-4 switching ref between taps dumps charge into vg | antiphase dummy switches on phb | with-and-without-dummy runs in the design notes (period error at tt +0.85 % with, +1.25 % without); osc bench at every corner |
| DR-5 a ladder power-down switch breaks the ratio | equal PMOS head and NMOS foot, 73 and 77 Ohm, each under 1e-4 of the 2.16 MOhm ladder | osc bench at every corner: duty 49.91 to 49.93 %, met; the period error as in the results |
| DR-6 start defined only from a clean EN edge | derlo_ctl level-sensitive on EN and bias_ok | start bench at every corner (power-up with EN high, IBIAS 5 us late, EN pulse): first full period 8.0 to 28.1 us, met at every corner (startup rows in the results) |
| DR-7 benches could report a state that isn't there | gain and loop hold each level with a DC-only servo; the largest level error is a figure held to 5 mV by the project's rows opamp_level and loop_level, and the main figure is not printed while a point is off its level; a failed op or ac voids the run | gain and loop benches at every corner (level rows in the results); planted faults servo_level_off and loop_level_off, applied by the sign-off run: on patched copies at tt the level rows read 20.0 mV and fail, and opamp_gain and phase_margin have no value (`signoff sim`) |
| DR-8 the well-diode current counted the PSP junction alone, not the pnpMPA | not built | next issue (pending: fbb) |
| DR-9 a load on TRI can destabilise the integrator | TRI behind 20 kOhm, comparator on tri_i; loop and osc benches load TRI with 2 pF plus 1 pF | loop bench, phase_margin at every corner: 71.4 to 76.9 deg, met |
| DR-10 comparator hysteresis counted twice, costing delay | no positive feedback beyond alpha 0.5 cross-coupled loads, so no built-in hysteresis; the tap steering is the hysteresis | loop_delay bench times t_loop from the tap crossing at every corner (as DR-2); the comparator's own hysteresis is not measured by a bench yet |
| DR-11 the model lacked the terms that set the period | not built | next issue (pending: model, model_match) |
| DR-12 the duty budget's ladder share was too small | ladder quarters of 365 um² each (centre tap 3 sigma about 6 mV by the kit's matching figure, arithmetic, not a run); op-amp offset not yet run | vos bench and vg_offset row are the next issue (pending: vos); duty over 30 mismatch samples at tt 49.63 to 50.23 %, met |

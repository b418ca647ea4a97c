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

RESULTS_TABLE

## Design review

The plan's design review raised DR-1 to DR-12. Each is listed with the run that shows where it
stands or the issue still to close it. The second review's cases are in doc/design_review.rst;
each design failure met so far, with cause and fix, is in doc/design-notes.md.

REVIEW_TABLE

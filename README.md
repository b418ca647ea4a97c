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
simulates its extracted netlist; the other blocks are schematics with estimated wire loads. What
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
  EN, bias_ok ──► derlo_ctl ──► ph, phb, rst             ph ──► derlo_buf ──► CLK
  IBIAS ──► derlo_bias (EN) ──► ib_opa, ib_cmp, bias_ok
```

The drive puts R at VDD or VSS by ph. The op-amp holds `sum` at vg = VDD/2, so tri_i ramps at
VDD/(2RC). The comparator steers ref to the 0.75 VDD tap while the triangle rises and to the
0.25 VDD tap while it falls, so each half period is RC and T = 2RC, free of VDD to first order.
The loop's delay and the op-amp's input error while slewing add a fixed time at each turn. Rz
(2.9 kOhm of rsil) offsets tri_i from the capacitor by the charging current times Rz, so tri_i meets
each threshold Rz·C early and takes that time back. CLK is ph buffered and rises at the upper
crossing.

| cell | file | what it is |
|---|---|---|
| derlo_osc | blocks/osc.spice | the top; it only wires the leaves |
| derlo_opamp | blocks/opamp.spice, layout/opamp.py | integrator op-amp: gate-driven PMOS pair, NMOS self-cascode sinks, PMOS ICT mirror, compact class AB output, cascoded Miller; drawn |
| derlo_comp | blocks/comp.spice | continuous-time two-stage comparator, complementary input pairs |
| derlo_ladder | blocks/ladder.spice | threshold ladder, tap switches with antiphase dummy, drive inverters |
| derlo_rc | blocks/rc.spice | R, C, delay compensation Rz, reset switch, 20 kOhm to TRI |
| derlo_bias | blocks/bias.spice | cascode ICT mirror bank, enable, bias_ok |
| derlo_ctl | blocks/ctl.spice | level-sensitive enable and start control, settling timer |
| derlo_buf | blocks/buf.spice | clock buffer |

The op-amp's layout is a core of unit devices in rows, 110.9 um x 164.2 um, with an area of
18,214 um2 (derlo_opamp.area_um2 of `signoff run signoff/opamp.toml`). The plot
doc/opamp_layout.png is made from it by layout/plot.py.
The input pair is a common-centroid array over two rows with a dummy at each end of each row. The
ICT mirror's and the NMOS sinks' halves are interdigitated between dummies. Each forward-biased
array sits in its own n-well (wla, wlb, wop) with its own tap, joined to its protection device.

## The op-amp against the reference paper

The op-amp keeps the paper's architecture (sections 2 to 4) and changes what the kit, the supply
and the integrator ask for.

| reference paper | Derlo | why |
|---|---|---|
| bulk-driven rail-to-rail input pair | gate-driven PMOS pair, its n-well on the common source | the inputs sit at VDD/2, and a gate-driven pair gives several times the gm for the same current, which the loop's bandwidth needs |
| units of 2.0/0.5 um for a 1.8 V class | PMOS unit 4u/1u, NMOS unit 2u/1u | sg13_hv devices at 3.3 V; the PMOS is about four times weaker, and 1 um keeps the self-cascode halves out of short-channel roll-off |
| forward body bias on the PMOS arrays through an augmented-DTMOS device | the same, on the drain-side halves of the ICT mirror and of the output PMOS only, each in its own n-well; NMOS bulks at VSS | the specification allows forward bias only on the PMOS arrays; the well current stays far under 1% of each branch at 125 C (fbb) |
| compact class AB output | the same: a floating PMOS/NMOS control pair between the two output gates, biased by two diode stacks | |
| cascoded Miller compensation into 10 pF | two 0.22 pF cap_cmim, from the output to the NMOS and the PMOS middle nodes | the integrator's loop crosses near 15 MHz with more than 55 degrees of margin |
| none | a ramp feedforward current, a VDD/R replica steered by ph into one folding node or the other | while the triangle ramps the Miller capacitors carry a steady current, which the pair would otherwise need an input error to supply (DR-1) |

## Tools this project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: `signoff run
  signoff/opamp.toml` judges the drawn op-amp (DRC, LVS, extraction, its gain) and `signoff run
  signoff/derlo.toml` runs every row of the oscillator. Only a last line of **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that all that failed is on the pending list, and the design is
  not signed off.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT, KLayout (the op-amp's layout script), and
  Magic and Netgen (the sign-off's extraction and LVS).
- python3 with numpy, scipy and pytest, for the period and duty extractor (tools/osc_extract.py)
  and its tests. `make` installs them where they are missing.

The specification asks for two of the kit's rules to be measured: LU.b (every N+ area outside a
well within 20 um of a substrate tie) and the wide-line spacing rules of Metal1 to TopMetal2. Both
are in the kit's KLayout deck, which `signoff run` applies to every drawn block, and the project
writes no check of its own for what the sign-off checks. So no script of the project measures them.

## Commands

    make sim        # the oscillator at typical: period error, duty, first full period, current
    make test       # the extractor's tests, the op-amp's layout, then both sign-off runs
    make layout     # draw the op-amp: build/layout/derlo_opamp.gds
    make crossings  # each block's bench at the crossings of the ranges (outside CI)

`make sim` runs `signoff sim signoff/derlo.toml osc --corner tt --samples 0`. It prints every row
of that bench, and exits non-zero only when a run gives no value, so a missed row is printed and
does not fail it. `make test` exits non-zero when a test, the layout, a simulation or a check that
is not on the pending list fails. `.ci/run` installs what it uses and runs `make test`.

## Results

RESULTS

## Design review

The design review's findings DR-1 to DR-15 and the second review's two cases are in
doc/design_review.rst, one row each with the run that covers it. Each design failure met so far,
with its cause and fix, is in doc/design-notes.md.

# Derlo datasheet

Derlo is a 100 kHz integrating RC relaxation oscillator for IHP SG13G2, built of sg13_hv devices
only. It gives the watchdog and the sensor sequencer of a microcontroller a timebase that is set
by one rhigh resistor and one MIM capacitor: the period is 4·k·R·C = 2RC (k = 0.5, R = 500 kOhm,
C = 10 pF, so 10 us at typical). The circuit around them adds -0.23 to +0.17% to it at the five
corners from -40 to 125 C, and -0.39 to +0.97% over 30 mismatch samples at the corner with the
shortest period and the slowest loop, where R's own mismatch counts too. It runs from one supply of
3.0 to 3.6 V, takes a 4 uA bias current (3.2 to 4.8 uA) and an enable, and gives a full-swing
clock. A level shifter and a clock qualifier bring the clock to the core's
1.2 V supply.

## How it works

A rail-to-rail integrator with its input resistor R switched between VDD and VSS, about a virtual
ground at VDD/2 from a resistor ladder, ramps its output (the triangle, tri_i) at VDD/(2RC). A
comparator steers its reference to the ladder's 0.75 VDD tap while the triangle rises and to the
0.25 VDD tap while it falls, and turns the drive when the triangle meets the tap. Each half period
is then RC, and VDD drops out to first order because the slope and the thresholds both scale with
it. The loop's delay and the op-amp's input error while slewing add a fixed time at each turn; a
small resistor Rz in series with C moves the triangle ahead of the capacitor by I·Rz and takes
that time back. The integrator's op-amp is a class AB two-stage amplifier of improved composite
transistors (self-cascode arrays, the PMOS parts forward-body-biased through an augmented-DTMOS
device), after "Rail-to-Rail Input/Output Bulk Driven Class AB Operational Amplifier with
Improved Composite Transistors" (Rodovalho, Rodrigues, Aiello), sections 2 to 4. A feedforward
current, steered by the drive phase, carries the Miller capacitors' current while the triangle
ramps, so that the input pair needs almost no error to slew.

CLK is high while the triangle falls and rises at the upper threshold. With EN low the oscillator
draws under a nanoampere at typical, holds CLK low and releases its IBIAS pin.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog and drive supply |
| VSS | supply | 0 V | ground, the substrate's tie |
| IBIAS | input | VDD | 4 uA bias current into the pin (3.2 to 4.8 uA), from a current source to VDD; the pin sits at 1.1 to 1.3 V while EN is high (design notes, item 45) |
| EN | input | VDD | enable, active high, full-swing at VDD |
| CLK | output | VDD | clock, full swing, low while EN is low; 1 pF load |
| TRI | output | VDD | the triangle behind 20 kOhm, for test only; at most 3 pF |

The core-side cells, placed in the core next to the SoC's logic:

| cell | pin | direction | domain | description |
|---|---|---|---|---|
| derlo_ls | in | input | VDD | CLK from the oscillator |
| derlo_ls | out | output | VDDC | CLK at core levels |
| derlo_ls | vddc, vss | supply | | core supply and ground; derlo_ls draws nothing from VDD |
| derlo_qual | clk_in | input | VDDC | derlo_ls's out |
| derlo_qual | rst_n | input | VDDC | core reset, active low, asynchronous; clears READY and closes the gate at once |
| derlo_qual | en | input | VDDC | the EN that the SoC gives the oscillator, at core levels; low clears READY |
| derlo_qual | ready | output | VDDC | rises with the clk_in rise that ends the first full period after EN (or after reset) |
| derlo_qual | clk_out | output | VDDC | clk_in while READY is high, low otherwise; opens without a runt pulse, and EN low or reset cuts a pulse under way |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDC (derlo_ls, derlo_qual) | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 125 | C |
| IBIAS | 3.2 | 4 | 4.8 | uA |
| IBIAS at which a start is allowed (bias_ok rises), every corner, 3.0 and 3.6 V, IBIAS ramped 2.5 uA in 100 us (bench bias, sign-off run of 459a3d0) | 0.65 | 0.83 | 1.11 | uA |
| IBIAS at which the oscillator is held again (bias_ok falls), same conditions, IBIAS ramped 2.5 uA in 100 us (bench bias, sign-off run of 459a3d0) | 0.43 | 0.58 | 0.85 | uA |
| VDD at which a start is allowed (supply check rises), every corner (bench supply_check, sign-off run of 459a3d0) | 1.98 | 2.31 | 2.73 | V |
| VDD at which the oscillator is held again (supply check falls), every corner (same run) | 1.75 | 2.11 | 2.54 | V |
| CLK load | | 1 | | pF |
| TRI load | | 3 | 3 | pF |

The figures below hold at the five corners of the sign-off: tt (3.3 V, 27 C, typical devices and
R and C), ss_hot (3.0 V, 125 C, slow devices, high R and C), ss_hot_lowrc (3.0 V, 125 C, slow
devices, low R and C), ss_cold (3.0 V, -40 C, slow devices, high R and C) and ff_cold (3.6 V,
-40 C, fast devices, low R and C). VDDC is 1.2 V at tt, 1.08 V at the slow corners and 1.32 V at
ff_cold.

## Using Derlo

Give IBIAS before or with EN. A start waits for three levels: EN high, bias_ok (IBIAS above its trip
point) and the supply check (VDD above about |Vtp| + 2 Vtn, where the op-amp and the comparator
work). Then the bias bank and the ladder settle for a fixed time set by an on-chip RC (1.84 us at
typical, the model bench's release run in the sign-off run of 6acc449), the integrator's reset opens
and the triangle starts from VDD/2. CLK rises for the first time a quarter period later, and the
first full period ends one period after that, within 30 us of EN at every corner. A start is decided
by levels only, so a short EN-low pulse, IBIAS arriving after EN, or a supply that dips below the
check's level gives a full new start.

bias_ok rises at 0.65 to 1.11 uA of IBIAS over the corners and at 3.0 and 3.6 V, and falls again
about 14% below that when IBIAS changes slowly (Rd's 24 of its 28 units); on the bias bench's 100 us
ramp the detector lags and the fall reads 23 to 39% below the rise (bench bias, sign-off run of
459a3d0). So any reference from 3.2 to 4.8 uA starts the oscillator and a missing one holds it. Its
own branches draw 0.17 to 0.38 uA beyond IBIAS. When IBIAS fades, bias_ok falls before the
comparator's missing-bias sense acts, which it does at no more than 30% of bias_ok's fall (bench
nobias, the same run). With EN high and no IBIAS, CLK stays low, the comparator's output is held low
and the IP draws 1.2 to 4.2 uA (bench nobias).

The supply check lets a start through at 1.98 to 2.73 V and holds the oscillator again below 1.75
to 2.54 V (bench supply_check, sign-off run of 459a3d0), which is below the 3.0 V minimum at every
corner, and it draws 0.16 to 0.42 uA. It powers up reading "supply low" on any ramp from 1 us, so
rst never opens below its falling level. A dip of VDD to 1.0 V in 1 us also holds the oscillator,
through a fall detector that acts once VDD drops about 1.5 V below its highest level since the
last dip; slower falls are met by the check's own falling level. The levels follow the devices'
thresholds: at the fast, hot crossing the check rises at 1.56 V and falls at 1.44 V, where the
op-amp and the comparator still work (design notes, item 89). With EN tied to VDD and VDD ramped from
0, the oscillator therefore starts while VDD is still rising. Because its thresholds and its slope
both scale with VDD, a half period that lies wholly inside a linear ramp is still RC, but the half
period in which the ramp ends is short by about s·a·(RC − a)/(2·VDD), for a ramp rate s that ends a
into it. On a 20 us ramp that is the first full period, -0.99 to +0.06% from 2RC over the corners
(start bench, sign-off run of 459a3d0). On a 1 ms ramp the first full period lies inside the ramp
and is +0.05 to +0.37% from 2RC (make crossings at 6acc449). The first full period ends 1.8 to 21.7
us after VDD reaches 3.0 V on the 20 us ramp, and 7.3 to 22.9 us after it on ramps of 2 to 10 us. Where a period's length matters, let the supply settle
before you use the clock.

On the core side, route CLK to derlo_ls and its output to derlo_qual. READY rises with the clock
edge that ends the first full period, and from that edge clk_out carries the clock; before it,
clk_out is held low. Use READY to start the watchdog's or the sequencer's counting. The qualifier
gates the clock with a latch that is open while the clock is low, so the gate opens without a runt
pulse on clk_out. A disable is not clean in the same way, as the next paragraph says.

When EN falls, the oscillator stops at once with CLK low, so a clock pulse under way is cut short,
and clk_out's last pulse with it; rst_n low in the middle of a high phase cuts clk_out's pulse the
same way. Drop EN while CLK is low, or stop using clk_out first, if that
last pulse matters. With EN low every node is held at a rail, VDD draws under a nanoampere at
typical, and an internal switch releases the IBIAS pin, so the reference's current stops and its
output goes to its own rail. The reference must tolerate that. When EN rises, the charge on the
pin goes into the bias bank, which starts it within about 20 ns; with 1 pF on the pin the bank's
gate line overshoots to about 2 V and settles in under 0.4 us (design notes, item 45). More
capacitance on the pin gives a larger and longer overshoot.

TRI is for test and characterisation only. It sits behind 20 kOhm, so a probe of a few pF does not
disturb the loop.

### Simulating Derlo in the SoC

model/derlo_osc.sv is a real-number SystemVerilog model of the oscillator with the ports EN and
CLK. It computes the period and duty from the terms that move them (R and C, the taps, the drive
switches, Rz, the op-amp's offset, gain, input error while slewing and settling at each turn, the
comparator's offset at each threshold and the loop delay) and starts and stops as the transistors
do. Its parameters are plain `key = value` lines in a file that you name with the plusarg
`+derlo_params=FILE`. Every key is required: a missing file, a line that does not parse, and a
missing, unknown or repeated key each stop the simulation with the file and the line or key. The
model bench writes the file for each corner from block simulations, and its loop delay from the
whole oscillator's run at that corner (build/signoff/derlo/spec/model/CORNER/model_params.txt after
a sign-off run). The model matches the transistors' period within 0.048% at typical and 0.085% at
ss_hot_lowrc (row model_match), and within 0.06% from -40 to 125 C (doc/sweep/results.md).

## Electrical characteristics

Each figure is the least and the most over the five corners, and the value at tt, from the
sign-off run `signoff run signoff/derlo.toml` that `.ci/run` made on a clean clone of commit
459a3d0, unless the run column says otherwise. That run failed one row, the current with EN low,
which the commit after it fixes (README, results).
The source says how the circuit was simulated: extracted (the op-amp from its layout, with its
wiring capacitance, and every other block as a schematic with estimated wire loads), schematic
(no op-amp in the bench), model (the real-number model with parameters from block runs, and its
loop delay from the whole oscillator's run at that corner), or routed (the qualifier after the
kit's stock flow, timed with the kit's Liberty).

| parameter | condition | min | typ | max | unit | source | run (bench) |
|---|---|---|---|---|---|---|---|
| period error against 2RC | every corner | -0.23 | +0.01 | +0.17 | % | extracted | osc |
| period error, 30 mismatch samples | ss_hot_lowrc | -0.39 | | +0.65 | % | extracted | osc |
| period error, IBIAS 3.2 and 4.8 uA | every corner | -0.26 | | +0.20 | % | extracted | osc (make ibias at 6f0fcd6) |
| period error, model | every corner | -0.20 | +0.06 | +0.25 | % | model | model |
| model against transistors | tt, ss_hot_lowrc | | 0.047 | 0.084 | % | model, extracted | model |
| duty cycle | every corner | 49.87 | 49.89 | 49.92 | % | extracted | osc |
| duty cycle, 30 mismatch samples | tt | 49.70 | | 50.35 | % | extracted | osc |
| period change, VDD 3.0 to 3.6 V | tt, 27 C | | 0.044 | | % | extracted | supply |
| first full period after EN | every corner | 7.9 | 14.4 | 23.2 | us | extracted | osc |
| first full period, IBIAS 5 us after EN | every corner | 13.5 | 20.0 | 28.6 | us | extracted | start |
| first full period after VDD reaches 3.0 V, ramps of 2 to 10 us with EN tied to VDD (longest) | every corner | 7.3 | 14.0 | 22.9 | us | extracted | start |
| first full period after a VDD dip to 1.0 V, from VDD's return | every corner | 7.6 | 14.1 | 23.0 | us | extracted | start |
| first full period after IBIAS is lost and comes back, from its return | every corner | 7.9 | 14.3 | 22.8 | us | extracted | start |
| VDD at which rst opens, power-up, ramps of 1 to 20 us and the dip (least) | every corner | 2.27 | 2.75 | 3.00 | V | extracted | start |
| first full period after VDD reaches 3.0 V, 20 us ramp with EN tied to VDD | every corner | 1.8 | 11.1 | 21.7 | us | extracted | start |
| first full period against 2RC, 20 us ramp | every corner | -0.99 | -0.68 | +0.06 | % | extracted | start |
| first full period against 2RC, 1 ms ramp | ss_cold, ff_cold, both crossings | +0.05 | | +0.37 | % | extracted | start (make crossings at 6acc449) |
| IBIAS at which bias_ok rises, 3.0 and 3.6 V, IBIAS ramped 2.5 uA in 100 us | every corner | 0.65 | 0.83 | 1.11 | uA | schematic | bias |
| IBIAS at which bias_ok rises, 30 mismatch samples at 3.6 V, IBIAS ramped 2.5 uA in 100 us | ss_hot_lowrc | 1.064 | | 1.140 | uA | schematic | bias |
| bias_ok hysteresis, share of the rising trip, IBIAS ramped 2.5 uA in 100 us | every corner, 3.0 and 3.6 V | 23.2 | 29.9 | 38.6 | % | schematic | bias |
| bias_ok's own current beyond IBIAS, 4 uA in | every corner, 3.0 and 3.6 V | 0.17 | 0.27 | 0.38 | uA | schematic | bias |
| comparator's missing-bias sense onset, share of bias_ok's fall | every corner, 3.0 and 3.6 V | 0.1 | 16 | 29 | % | extracted | nobias |
| supply level at which a start is let through | every corner | 1.98 | 2.31 | 2.73 | V | schematic | supply_check |
| supply level at which the oscillator is held again | every corner | 1.75 | 2.11 | 2.54 | V | schematic | supply_check |
| supply level at which a start is let through, 30 mismatch samples | ss_cold | 2.70 | | 2.78 | V | schematic | supply_trip |
| supply level at which the oscillator is held again, 30 mismatch samples | ff_cold | 2.21 | | 2.26 | V | schematic | supply_trip |
| supply check current, EN high | every corner, 3.0 and 3.6 V | 0.16 | 0.27 | 0.42 | uA | schematic | supply_check |
| supply current, running | tt | | 64.0 | | uA | extracted | osc |
| supply current, EN high and no IBIAS | every corner | 1.2 | 2.7 | 4.2 | uA | extracted | nobias |
| supply current, EN low | tt | | 0.00028 | | uA | extracted | off (signoff sim at 059a7f0) |
| supply current, EN low | every corner | 0.000045 | | 0.0052 | uA | extracted | off (signoff sim at 6acc449) |
| period jitter, rms (estimate) | every corner | 1.5 | 2.4 | 4.3 | ns | extracted | jitter (signoff sim at 6acc449) |
| op-amp DC gain, outputs 0.2 to 0.8 VDD | every corner | 99.2 | 102.9 | 103.3 | dB | extracted | gain |
| integrator loop phase margin | every corner | 63.5 | 65.9 | 68.0 | deg | extracted | loop |
| op-amp input error while slewing | every corner | -0.69 | -0.60 | -0.02 | mV | extracted | osc |
| loop delay, share of the period (4·t_loop/T) | every corner | 0.46 | 0.46 | 0.97 | % | extracted | osc |
| comparator delay | ss_hot, ss_hot_lowrc | 11.9 | | 13.2 | ns | extracted | osc |
| comparator hysteresis | every corner | 0.062 | 0.078 | 0.097 | mV | schematic | comp |
| comparator offset difference between thresholds, mean ± 3 sigma of 30 samples | ss_hot_lowrc, ss_cold | -6.5 | | +6.1 | mV | schematic | comp |
| virtual-ground offset | every corner | -11.5 | -7.9 | -4.7 | mV | extracted | vos |
| virtual-ground offset, 30 mismatch samples | tt | -15.2 | | +10.3 | mV | extracted | vos |
| well-diode current against the 2 uA bias | 125 C | | 0.013 | | % | extracted | fbb |
| drive switch resistance | every corner | 50 | 70 | 109 | Ohm | schematic | drive |
| level shifter delay, CLK rise | every corner | 0.33 | 0.58 | 1.01 | ns | schematic | ls |
| level shifter delay, CLK fall | every corner | 1.46 | 2.10 | 3.15 | ns | schematic | ls |
| level shifter duty shift | every corner | +0.011 | +0.015 | +0.021 | % | schematic | ls |
| qualifier setup slack, 1 us clock, 5% derate | slow, fast Liberty | 499.5 | | | ns | routed | qual_flow |
| qualifier hold slack, 5% derate | slow, fast Liberty | 0.129 | | | ns | routed | qual_flow |

The loop delay and the comparator delay are timed in the running oscillator, at both turns of a
settled period, from the straight ramp of the triangle meeting the active tap to the drive's (or
the comparator's) mid-swing. Rows that scale with the bias current (the supply budget, the loop
delay, the op-amp's input error) are given at 4 uA. At 3.2 uA the loop delay reaches 1.09% of the
period at ss_hot_lowrc, and at 4.8 uA the running current reaches 81.6 uA at ff_cold (make ibias at 6f0fcd6).

The period jitter is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in a transient run. The jitter bench holds the triangle at each threshold
with a servo, takes the integrator's noise at the comparator's input and the comparator's own
input noise from .noise, weights each by the comparator's response and by how a late crossing
carries into the next half period, and divides by the ramp slope. The comparator and the op-amp
set it about equally; R's own thermal noise adds 0.08 to 0.18 ns. The kit's rhigh, rsil and rppd
were checked to make their 4kTR noise first (bench rnoise at every corner, at 6acc449: ratio 1.00
to 1.01).

## Plots

Period error against temperature at tt and 3.3 V, the model against the transistors
(`make sweep` at commit 6acc449, every temperature with its own block runs; doc/sweep/results.md).
The model is within 0.06% of the transistors from -40 to 125 C:

![period error against temperature](sweep/period_vs_temperature.png)

Period error and duty of the model over 200 offset samples at tt, the offsets drawn from the
spread that the mismatch runs of the vos and comp benches measure, and R and C from 30 samples of
derlo_rc's own R and C (the same `make sweep`). The model's sigma is 0.23% on the period error and
0.21% on the duty, against the transistors' 0.31% and 0.16% over 30 mismatch samples of the whole
oscillator at tt. A sigma from 30 samples is itself uncertain by about 13%:

![period and duty spread](sweep/offset_spread.png)

The integrator loop's gain and phase at tt, at each drive state and triangle level (`make plots`
at 81b532c: `signoff sim signoff/derlo.toml loop --corner tt`, plotted by tools/plot_loop.py):

![loop gain](loop_gain.png)

The op-amp's layout (`make plots`, from layout/opamp.py):

![op-amp layout](opamp_layout.png)

## Area

| block | area (um2) | how |
|---|---|---|
| derlo_opamp | 18,214 | drawn, 110.9 um x 164.2 um (`signoff run signoff/opamp.toml`) |
| derlo_bias | 3,446 | estimated from 31 devices |
| derlo_comp | 2,555 | estimated from 42 devices |
| derlo_ladder | 14,539 | estimated from 59 devices |
| derlo_rc | 10,468 | estimated from 14 devices |
| derlo_ctl | 5,981 | estimated from 63 devices |
| derlo_buf | 336 | estimated from 8 devices |
| whole oscillator | about 55,500 | the op-amp drawn, the rest estimated; routing between the blocks not counted |

The core-side cells are placed in the SoC's core and are not part of the oscillator's total:

| cell | area (um2) | how |
|---|---|---|
| derlo_ls | 195 | estimated from 4 devices |
| derlo_qual | 152 | standard cells after synthesis (the qual_flow bench's synthesis report); the flow's own die of 140 um x 140 um is set by the platform's power ring, not by the logic |

Only the op-amp is drawn. The other blocks' areas are estimates from their devices
(`python3 tools/area_estimate.py` at 81b532c): each MOS takes its W·L with its diffusion ends and
spacing, times the drawn op-amp's own ratio of layout area to MOS area (9.9), and each resistor or
MIM array its devices' area with a fifth more. Most of the area is the ladder's and the
integrator's rhigh and cap_cmim, whose size is set by matching and by the period.

## The op-amp against the reference paper

The op-amp keeps the paper's architecture (sections 2 to 4) and changes what the kit, the supply
and the integrator ask for.

| reference paper | Derlo | why |
|---|---|---|
| bulk-driven rail-to-rail input pair | gate-driven PMOS pair, its n-well on the common source | the inputs sit at VDD/2, and a gate-driven pair gives several times the gm for the same current, which the loop's bandwidth needs |
| thick-oxide, high-VT I/O devices of a 130 nm process at 3.0 V, in units of 2.0/0.5 um (abstract, section 5, tables 2 and 3) | PMOS unit 4u/1u, NMOS unit 2u/1u | sg13_hv devices at 3.3 V; the PMOS is about four times weaker, and 1 um keeps the self-cascode halves out of short-channel roll-off |
| forward body bias on the PMOS arrays through an augmented-DTMOS device | the same, on the drain-side halves of the ICT mirror and of the output PMOS only, each in its own n-well; NMOS bulks at VSS | forward bias is allowed only on the PMOS arrays; the well current stays far under 1% of each branch at 125 C (fbb) |
| compact class AB output | the same: a floating PMOS/NMOS control pair between the two output gates, biased by two diode stacks | |
| cascoded Miller compensation into 10 pF | two 0.22 pF cap_cmim, from the output to the NMOS and the PMOS middle nodes | the integrator's loop keeps 63.8 to 68.3 degrees of margin over the corners |
| none | a ramp feedforward current, a VDD/R replica steered by ph into one folding node or the other | while the triangle ramps the Miller capacitors carry a steady current, which the pair would otherwise need an input error to supply |

## Limitations

- Only the op-amp is drawn. The comparator, the ladder and the other blocks are simulated as
  schematics with estimated wire loads, and the whole oscillator is not extracted.
- The jitter is an estimate from .noise, not a transient measurement.
- The qualifier's flow is timed with a 1 us clock, five times the fastest oscillator clock.
- The op-amp's ICT mirror is not yet drawn common-centroid: its drain-side halves sit in wells
  at the two ends of one row. The redraw comes with the comparator's and the ladder's layouts.

Derlo: cases from the second review of the plan
================================================

A second review read the plan and the specification (nothing was simulated) and raised two cases.
Each case that held for the plan is entered here in the project's own words, with what the design
does about it and the run that shows where it stands. The first review's findings (DR-1 to DR-12)
are in the README's review table.

Case 1: the period error budget leaves out the random part of the thresholds
------------------------------------------------------------------------------

**Held.** The specification holds the period error to 1.5% with untrimmed offsets, but the plan
judges mismatch only for the duty cycle, and its period error budget at ss_hot_lowrc (about 1.3%
of the 1.5%) has no line for two random terms that change the swing, and so the period, one for
one:

- the tap span, tap75 minus tap25, over VDD. The span is half the ladder; a relative error of the
  span is the same relative error of the period. In Derlo's ladder (16 equal rhigh units of
  1 um x 91.2 um, four to a quarter; rhigh matching 5%·um) a quarter's resistance has
  sigma = 5%·um / sqrt(365 um²) = 0.26%, and the span's share (R2 + R3)/Rtot moves by
  (e2 + e3 - e1 - e4)/4, sigma 0.13%: 0.39% of the period at 3 sigma (5.9 mV of the 1.5 V span at
  3.0 V). This is arithmetic on the kit's matching figure, not a simulation.
- the comparator's offset at one threshold less its offset at the other. Derlo's comparator covers
  0.25 and 0.75 VDD with complementary input pairs (the NMOS pair decides at tap75, the PMOS pair at
  tap25), so the two offsets are independent draws; an offset common to both thresholds would
  cancel in the swing, their difference does not. 10 mV of difference is 0.67% of the period.

Budget that the design takes from here on (period error at ss_hot_lowrc, T about 5.4 us):
systematic terms (loop delay, ramp error, drive switches, hysteresis, tap-switching charge) at most
0.9%, and the random terms (tap span and comparator offset difference, 3 sigma, added in root sum
square) at most 0.6%: tap span 3 sigma at most 0.4% as the ladder stands, comparator offset
difference 3 sigma at most 6 mV (0.4%). The plan gave the loop delay alone 0.9%: the loop delay
must come down to about 0.5% (7 ns at ss_hot_lowrc) for the whole to fit.

Row: the project's ``period_error_mismatch`` holds osc's period error within ±1.5% in every one of
30 fixed-seed mismatch samples at ss_hot_lowrc. **Status: still open, listed on the pending list.**
In the sign-off run the period error over the 30 samples at ss_hot_lowrc is 1.26% to 2.91%, 29
of them outside ±1.5%. The first cut misses the row before mismatch: the period error at
ss_hot_lowrc is 2.09% with nominal devices and the loop delay there is 1.046% of the period (the
same run), and the comparator's input pairs are small (4 um x 0.5 um), sized for
speed, not offset. The comparator's redesign for offset and delay belongs to the next issue
(corners and mismatch).

Case 2: the phase margin could pass with an ideal vg while the real vg has no capacitor
----------------------------------------------------------------------------------------

**Held for the plan.** The plan put 2 pF on the outer taps but nothing on vg, and did not say
that the loop bench drives the op-amp's input from the real ladder. vg sits behind 540 kOhm
(1.08 MOhm to each end of Derlo's 2.16 MOhm ladder); the input pair's common source drives it
through Cgs, and with no capacitor that makes a pole and zero near the crossover.

What the design does: derlo_ladder puts 2 pF on vg, 1 pF to each end of the ladder, ratioed with
the tap capacitors so that vg steps straight to VDD/2 at enable (within 1% in 3 ns; sizing run of
the ladder alone) and needs no settling time of its own; vg's pole is at 0.15 MHz, two decades
below the loop's crossover. The loop bench drives the op-amp's input from the real derlo_ladder
(and loads tri_i with the real comparator) at every corner: least phase margin 74.6 deg at tt,
76.9 at ss_hot, 72.3 at ss_hot_lowrc, 76.8 at ss_cold and 71.4 at ff_cold, each the least of six
points (``signoff sim signoff/derlo.toml loop --corner C``; the sign-off run repeats them).
**Status: already handled by the first cut**; the loop bench is the run that shows it.

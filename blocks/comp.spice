* derlo_comp: continuous-time comparator for the Derlo oscillator, sg13_hv only.
* out high when inp > inn. inp = tri_i (the triangle), inn = ref (250 kOhm tap, 2 pF).
* Input range 0.2-0.8 VDD by complementary pairs: the NMOS pair serves the 0.75 VDD
* threshold, the PMOS pair the 0.25 VDD one (each is starved at the other threshold).
* Both pairs' drains land on diode nodes (x1/x2 PMOS diodes, y1/y2 NMOS diodes), so
* ref's drains barely move at the decision (DR-3). No positive feedback beyond
* alpha = 0.5 cross-coupled loads: no hysteresis (DR-10).
* Stage 1: pairs -> y1/y2 (NMOS-pair current folded onto y by PMOS mirrors).
* Stage 2: PMOS pair on y -> u1/u2 (diode + alpha 0.5 cross-coupled loads).
* Stage 3: class AB: u2 sinks z directly, u1 sources z through the w turn-round.
* Two inverters make the rail-to-rail out into about 20 fF.
* enb high: ib to vdd, nb to vss, z to vss (out low), no current of its own.
.subckt derlo_comp inp inn out ib enb vdd vss
* --- enable: local inverter enb -> enl, clamps on the bias lines and on z
Xie1 enl enb vss vss sg13_hv_nmos w=0.3u l=0.45u
Xie2 enl enb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
Xcib ib enl vdd vdd sg13_hv_pmos w=0.3u l=0.4u
Xcnb nb enb vss vss sg13_hv_nmos w=0.3u l=0.45u
Xcz z enb vss vss sg13_hv_nmos w=0.3u l=0.45u
* wire loads: enb 40 um, enl 30 um, inp and inn 30 um each (both pairs' gates)
Cwenb enb vss 4f
Cwenl enl vss 3f
Cwinp inp vss 3f
Cwinn inn vss 3f
* --- bias: 2 uA sunk from ib by derlo_bias; long devices for matching of the tails
Xpb ib ib vdd vdd sg13_hv_pmos w=2u l=2u
Xpn nb ib vdd vdd sg13_hv_pmos w=1u l=2u
Xnb nb nb vss vss sg13_hv_nmos w=1u l=2u
* wire loads: ib 30 um (four gates), nb 20 um
Cwib ib vss 3f
Cwnb nb vss 2f
* --- stage 1, NMOS pair (0.75 VDD threshold): 2 uA tail, weak inversion for gm/C
Xnt tn nb vss vss sg13_hv_nmos w=2u l=2u
Xn1 x1 inp tn vss sg13_hv_nmos w=4u l=0.5u
Xn2 x2 inn tn vss sg13_hv_nmos w=4u l=0.5u
* PMOS diodes (small: their node is a pole) and 1:1 fold onto y (x1 -> y2, x2 -> y1)
Xpx1 x1 x1 vdd vdd sg13_hv_pmos w=1u l=0.5u
Xpx2 x2 x2 vdd vdd sg13_hv_pmos w=1u l=0.5u
Xpf1 y2 x1 vdd vdd sg13_hv_pmos w=1u l=0.5u
Xpf2 y1 x2 vdd vdd sg13_hv_pmos w=1u l=0.5u
* wire loads: tn 10 um, x1 and x2 15 um
Cwtn tn vss 1f
Cwx1 x1 vss 1.5f
Cwx2 x2 vss 1.5f
* --- stage 1, PMOS pair (0.25 VDD threshold): 2 uA tail, n-well on the common source
Xpt tp ib vdd vdd sg13_hv_pmos w=2u l=2u
Xp1 y1 inp tp tp sg13_hv_pmos w=4u l=0.5u
Xp2 y2 inn tp tp sg13_hv_pmos w=4u l=0.5u
* wire load: tp 10 um
Cwtp tp vss 1f
* y loads: diode plus cross-coupled of half its width (gain 2, no hysteresis)
Xny1 y1 y1 vss vss sg13_hv_nmos w=1u l=0.45u
Xny2 y2 y2 vss vss sg13_hv_nmos w=1u l=0.45u
Xnx1 y1 y2 vss vss sg13_hv_nmos w=0.5u l=0.45u
Xnx2 y2 y1 vss vss sg13_hv_nmos w=0.5u l=0.45u
* wire loads: y1 and y2 20 um (pairs, folds, loads, stage 2)
Cwy1 y1 vss 2f
Cwy2 y2 vss 2f
* --- stage 2: PMOS pair on the y levels (about 0.6 V), 3 uA tail
Xpt2 t2 ib vdd vdd sg13_hv_pmos w=3u l=2u
Xp21 u1 y1 t2 t2 sg13_hv_pmos w=2u l=0.4u
Xp22 u2 y2 t2 t2 sg13_hv_pmos w=2u l=0.4u
Xnu1 u1 u1 vss vss sg13_hv_nmos w=1u l=0.45u
Xnu2 u2 u2 vss vss sg13_hv_nmos w=1u l=0.45u
Xnv1 u1 u2 vss vss sg13_hv_nmos w=0.5u l=0.45u
Xnv2 u2 u1 vss vss sg13_hv_nmos w=0.5u l=0.45u
* wire loads: t2 10 um, u1 and u2 15 um
Cwt2 t2 vss 1f
Cwu1 u1 vss 1.5f
Cwu2 u2 vss 1.5f
* --- stage 3 (class AB): w turn-round at 2/3 of u1's diode, 1:3 PMOS mirror to z;
* MNo 2.5x u2's diode: sized so the sink matches the source at balance (offset trim,
* the short-L mirrors' Vds error): offset -0.58 mV at tt, -0.17 at ss_hot, +2.3 at ss_cold
Xnw w u1 vss vss sg13_hv_nmos w=0.66u l=0.45u
Xpw w w vdd vdd sg13_hv_pmos w=1u l=0.4u
Xpo z w vdd vdd sg13_hv_pmos w=3u l=0.4u
Xno z u2 vss vss sg13_hv_nmos w=2.5u l=0.45u
* wire loads: w 10 um, z 15 um
Cww w vss 1f
Cwz z vss 1.5f
* --- output inverters (second sized for about 20 fF)
Xi1n zb z vss vss sg13_hv_nmos w=0.5u l=0.45u
Xi1p zb z vdd vdd sg13_hv_pmos w=1u l=0.4u
Xi2n out zb vss vss sg13_hv_nmos w=1u l=0.45u
Xi2p out zb vdd vdd sg13_hv_pmos w=2u l=0.4u
* wire loads: zb 10 um, out 20 um
Cwzb zb vss 1f
Cwout out vss 2f
.ends

* Derlo comparator
.subckt derlo_comp inp inn out ib enb vdd vss

* enable: local inverter and clamps on ib, nb and z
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

* bias: 2 uA sunk from ib; long devices so the tails track
Xpb ib ib vdd vdd sg13_hv_pmos w=2u l=2u
Xpn nb ib vdd vdd sg13_hv_pmos w=1u l=2u
Xnb nb nb vss vss sg13_hv_nmos w=1u l=2u
* missing-bias sense
* Without bias both stage-3 devices are off and z floats, so the output could fight the
* control's keeper on cmp. A copy of the nb current holds q low whenever the comparator is
* biased. Without bias the two long diodes lift q towards vdd, and the follower Xcq then drives
* u2, so that Xno holds z low. The follower feeds u2, a diode node, because a clamp's drain on z
* cost 70 ps of loop delay at ss_hot_lowrc.
* Xqn sinks four times the nb current, so that the follower starts to conduct only below about a
* third of bias_ok's falling trip. At 2u it started above that trip at ff_cold and 3.6 V, where it
* could hold cmp low while the control still let the integrator run.
Xqn q nb vss vss sg13_hv_nmos w=4u l=2u
Xqp1 q q qp vdd sg13_hv_pmos w=0.3u l=10u
Xqp2 qp qp vdd vdd sg13_hv_pmos w=0.3u l=10u
* EN low opens the follower's drain: the sense sees no bias then as well
Xqs qd enb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
Xcq qd q u2 vss sg13_hv_nmos w=0.3u l=10u

* wire loads: ib 30 um (five gates), nb 25 um, q, qp and qd 10 um
Cwib ib vss 3f
Cwnb nb vss 2.5f
Cwq q vss 1f
Cwqp qp vss 1f
Cwqd qd vss 1f

* NMOS pair, serves the upper threshold: 2 uA tail
Xnt tn nb vss vss sg13_hv_nmos w=2u l=2u
* 8u/0.5u: twice the first cut's area at the same length, deep in weak inversion; a longer L
* cost more delay than its matching gained (it lowers gm, so the loads count for more)
Xn1 x1 inp tn vss sg13_hv_nmos w=8u l=0.5u
Xn2 x2 inn tn vss sg13_hv_nmos w=8u l=0.5u
* PMOS diodes and 1:1 fold onto y (x1 to y2, x2 to y1): kept small, x is a pole
Xpx1 x1 x1 vdd vdd sg13_hv_pmos w=1u l=0.5u
Xpx2 x2 x2 vdd vdd sg13_hv_pmos w=1u l=0.5u
Xpf1 y2 x1 vdd vdd sg13_hv_pmos w=1u l=0.5u
Xpf2 y1 x2 vdd vdd sg13_hv_pmos w=1u l=0.5u
* wire loads: tn 10 um, x1 and x2 15 um
Cwtn tn vss 1f
Cwx1 x1 vss 1.5f
Cwx2 x2 vss 1.5f

* PMOS pair, serves the lower threshold: 2 uA tail, n-well on the common source.
* 4u/0.5u: its drains sit on y, where 8u cost 0.8 ns at ss_hot_lowrc
Xpt tp ib vdd vdd sg13_hv_pmos w=2u l=2u
Xp1 y1 inp tp tp sg13_hv_pmos w=4u l=0.5u
Xp2 y2 inn tp tp sg13_hv_pmos w=4u l=0.5u
* wire load: tp 10 um
Cwtp tp vss 1f

* y loads: diode plus cross-coupled half (gain 2, no hysteresis). L = 0.9u doubles the area
* and lowers gm, so the stage gains more and the loads' own offset counts for less
Xny1 y1 y1 vss vss sg13_hv_nmos w=1u l=0.9u
Xny2 y2 y2 vss vss sg13_hv_nmos w=1u l=0.9u
Xnx1 y1 y2 vss vss sg13_hv_nmos w=0.5u l=0.9u
Xnx2 y2 y1 vss vss sg13_hv_nmos w=0.5u l=0.9u
* wire loads: y1 and y2 20 um (pairs, folds, loads, stage 2)
Cwy1 y1 vss 2f
Cwy2 y2 vss 2f

* stage 2: PMOS pair on the y levels (about 0.7 V). The 6 uA tail (3 uA in the first cut) is
* where the delay went: u2 carries the Miller charge of the sink on z
Xpt2 t2 ib vdd vdd sg13_hv_pmos w=6u l=2u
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

* stage 3, class AB: u2 sinks z directly, u1 sources z through the w turn-round (1:3 mirror).
* Xno is trimmed so that sink and source balance at the threshold: it nulls the offset common
* to both thresholds at ss_hot_lowrc (a common offset delays one threshold as much as it
* speeds the other, so it adds to t_loop there).
Xnw w u1 vss vss sg13_hv_nmos w=0.66u l=0.45u
Xpw w w vdd vdd sg13_hv_pmos w=1u l=0.4u
Xpo z w vdd vdd sg13_hv_pmos w=3u l=0.4u
Xno z u2 vss vss sg13_hv_nmos w=2.38u l=0.45u
* wire loads: w 10 um, z 15 um
Cww w vss 1f
Cwz z vss 1.5f

* output inverters, the second sized for the control's NAND
Xi1n zb z vss vss sg13_hv_nmos w=0.5u l=0.45u
Xi1p zb z vdd vdd sg13_hv_pmos w=1u l=0.4u
Xi2n out zb vss vss sg13_hv_nmos w=1u l=0.45u
Xi2p out zb vdd vdd sg13_hv_pmos w=2u l=0.4u
* wire loads: zb 10 um, out 20 um
Cwzb zb vss 1f
Cwout out vss 2f
.ends

* Derlo threshold ladder and drive
.subckt derlo_ladder ph phb enb vg ref drv vdd vss

* ---- local enable (en = not enb); drives the foot gate (30u) and the drive NAND; not timed
Xpen en enb vdd vdd sg13_hv_pmos w=2u l=0.4u
Xnen en enb vss vss sg13_hv_nmos w=1u l=0.45u

* ---- head and foot switches [DR-5]: Ron <= 1e-4*Rtot at every corner. Worst is ss_hot_lowrc
* (Rtot 1.29 MOhm -> 129 Ohm). ss, 125 C, Vgs 3.0 V: nmos 2.18 kOhm*um, pmos 7.7 kOhm*um, so
* nmos 30u (73 Ohm), pmos 100u (77 Ohm): equal within 5% at every corner (P/N 3.1..3.6).
Xhead top enb vdd vdd sg13_hv_pmos w=100u l=0.4u ng=10
Xfoot bot en  vss vss sg13_hv_nmos w=30u  l=0.45u ng=3
* off-state clamp: pulls the whole ladder (taps, vg, ref) to vss while enb is high, so nothing
* floats; it hangs on the head node, which the 77 Ohm head holds, so its leakage costs no ratio
Xclamp top enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* ---- ladder: four equal segments of 540 kOhm (typ), Rtot 2.16 MOhm. The worst ladder current
* is at ss_hot_lowrc (3.0 V, bcs, 125 C: rhigh x0.596 -> 1.29 MOhm, 2.33 uA), not ff_cold
* (x0.873 -> 1.89 MOhm at 3.6 V, 1.9 uA). Each segment = 4 units w=1u l=91.2u (135 kOhm,
* 91 um^2), 365 um^2 a segment: 5%*um/sqrt(365) = 0.26% -> vg 3sigma = 0.20% VDD = 6 mV at 3.0 V
* (DR-12). All 16 units equal and written out one by one (own mismatch draw); bn on vss.
XR1a top  r1a  vss rhigh w=1u l=91.2u
XR1b r1a  r1b  vss rhigh w=1u l=91.2u
XR1c r1b  r1c  vss rhigh w=1u l=91.2u
XR1d r1c  tap75 vss rhigh w=1u l=91.2u
XR2a tap75 r2a vss rhigh w=1u l=91.2u
XR2b r2a  r2b  vss rhigh w=1u l=91.2u
XR2c r2b  r2c  vss rhigh w=1u l=91.2u
XR2d r2c  vg   vss rhigh w=1u l=91.2u
XR3a vg   r3a  vss rhigh w=1u l=91.2u
XR3b r3a  r3b  vss rhigh w=1u l=91.2u
XR3c r3b  r3c  vss rhigh w=1u l=91.2u
XR3d r3c  tap25 vss rhigh w=1u l=91.2u
XR4a tap25 r4a vss rhigh w=1u l=91.2u
XR4b r4a  r4b  vss rhigh w=1u l=91.2u
XR4c r4b  r4c  vss rhigh w=1u l=91.2u
XR4d r4c  bot  vss rhigh w=1u l=91.2u

* ---- tap capacitors [DR-3], as a compensated divider: each outer tap has 2 pF to the rail
* beside it (tap75 to the head node, tap25 to the foot node; both are supplies through < 80 Ohm,
* so the kickback sees 2.7 pF to AC ground), 1 pF joins tap75 and tap25, and vg has 1 pF to each
* end. The capacitive ratios equal the resistive ones (2p*0.25 = 1p*0.5 at each outer tap), so at
* enable the taps and vg step straight to 0.75/0.5/0.25 VDD and follow VDD ratiometrically:
* vg within 1% in 3 ns, within 0.1% in 1.2-6.0 us (sizing runs); with the plan's caps to vss
* it took 9.2 us to reach 1% at tt (sizing run).
* Bottom plates (MINUS, which carry the unmodelled substrate parasitic) on the low-impedance end.
Xc75 tap75 top cap_cmim w=39.33u l=39.33u
Xc25 tap25 bot cap_cmim w=36.46u l=36.46u
* 1 pF as two 0.5 pF halves, one bottom plate on each tap, so the parasitic stays symmetric
Xcxa tap75 tap25 cap_cmim w=18.2u l=18.2u
Xcxb tap25 tap75 cap_cmim w=18.2u l=18.2u
* vg capacitor: 2 pF to AC ground (1 pF to each end, compensated), about 10x a large input
* pair's Cgs; with 540 kOhm behind vg (1.08 MOhm to each end) its pole is at 0.15 MHz, far
* below the op-amp's GBW, and the op-amp's input sees 2 pF, not a resistive tap (second review, case 2)
Xcvt vg top cap_cmim w=26.62u l=26.62u
Xcvb vg bot cap_cmim w=25.78u l=25.78u
* trim for the fixed loads to vss (rhigh to its bn 13 fF a unit, 52 fF a node; ref or dummy
* 24 fF and the switch junctions, 11 fF, on each outer tap; the wire loads below, 10 fF on each
* tap and 15 fF on vg): a node at k*VDD with Cg to vss needs Cg*k/(1-k) more towards the top:
* tap75 +0.32 pF (Xc75 2.32 pF), vg +67 fF (Xcvt), tap25 +32 fF
Xc25t tap25 top cap_cmim w=4.62u l=4.62u

* ---- break-before-make for the tap switches: cross-coupled NOR pair; each side waits for the
* other's NMOS gate to be low (its PMOS gate went high one inverter earlier). Minimum devices.
* s75 side (active while ph low): ref->tap75, dummy->tap25
Xa1p n75i ph  vdd  vdd sg13_hv_pmos w=2u l=0.4u
Xa2p n75  g25n n75i vdd sg13_hv_pmos w=2u l=0.4u
Xa1n n75  ph  vss  vss sg13_hv_nmos w=0.5u l=0.45u
Xa2n n75  g25n vss vss sg13_hv_nmos w=0.5u l=0.45u
Xa3p g75p n75 vdd vdd sg13_hv_pmos w=1u l=0.4u
Xa3n g75p n75 vss vss sg13_hv_nmos w=0.5u l=0.45u
Xa4p g75n g75p vdd vdd sg13_hv_pmos w=1u l=0.4u
Xa4n g75n g75p vss vss sg13_hv_nmos w=0.5u l=0.45u
* s25 side (active while ph high): ref->tap25, dummy->tap75
Xb1p n25i phb vdd  vdd sg13_hv_pmos w=2u l=0.4u
Xb2p n25  g75n n25i vdd sg13_hv_pmos w=2u l=0.4u
Xb1n n25  phb vss  vss sg13_hv_nmos w=0.5u l=0.45u
Xb2n n25  g75n vss vss sg13_hv_nmos w=0.5u l=0.45u
Xb3p g25p n25 vdd vdd sg13_hv_pmos w=1u l=0.4u
Xb3n g25p n25 vss vss sg13_hv_nmos w=0.5u l=0.45u
Xb4p g25n g25p vdd vdd sg13_hv_pmos w=1u l=0.4u
Xb4n g25n g25p vss vss sg13_hv_nmos w=0.5u l=0.45u

* ---- tap switches: CMOS transmission gates, small (Ron ~10 kOhm is nothing against the
* 340 kOhm tap; small keeps charge injection and junction load low)
Xt75n ref g75n tap75 vss sg13_hv_nmos w=0.5u l=0.45u
Xt75p ref g75p tap75 vdd sg13_hv_pmos w=1u l=0.4u
Xt25n ref g25n tap25 vss sg13_hv_nmos w=0.5u l=0.45u
Xt25p ref g25p tap25 vdd sg13_hv_pmos w=1u l=0.4u
* ---- antiphase dummy [DR-4]: same switches, switched the other way, loaded like ref
* (22 fF: the comparator's inn, 14 fF by the charge it takes over a tap step, and ref's 10 fF
* wire less the dummy's own 2 fF): its charge into the taps cancels ref's at vg
Xd25n dum g75n tap25 vss sg13_hv_nmos w=0.5u l=0.45u
Xd25p dum g75p tap25 vdd sg13_hv_pmos w=1u l=0.4u
Xd75n dum g25n tap75 vss sg13_hv_nmos w=0.5u l=0.45u
Xd75p dum g25p tap75 vdd sg13_hv_pmos w=1u l=0.4u
Xcdum dum vss cap_cmim w=3.83u l=3.83u

* ---- drive [DR-2]: drv = ph AND en, two stages, no dead time, no break-before-make.
* Stage 1 NAND2 (ph device next to the output for speed); the en pmos only holds x high.
Xdn1 x  ph  xm  vss sg13_hv_nmos w=2u l=0.45u
Xdn2 xm en  vss vss sg13_hv_nmos w=2u l=0.45u
Xdp1 x  ph  vdd vdd sg13_hv_pmos w=3u l=0.4u
Xdp2 x  en  vdd vdd sg13_hv_pmos w=1u l=0.4u
* Stage 2: Rsw <= 150 Ohm each way at ss_hot (3.0 V, 125 C): nmos 20u (109 Ohm),
* pmos 70u (110 Ohm), fingers of 10u
Xdrp drv x vdd vdd sg13_hv_pmos w=70u l=0.4u ng=7
Xdrn drv x vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* wire loads: 0.1 fF per um, at least 1 fF
* head and foot nodes: 150 um and 120 um along the ladder and its capacitors
Cw_top top vss 15f
Cw_bot bot vss 12f
* unit-to-unit joints: under 10 um each
Cw_r1a r1a vss 1f
Cw_r1b r1b vss 1f
Cw_r1c r1c vss 1f
Cw_r2a r2a vss 1f
Cw_r2b r2b vss 1f
Cw_r2c r2c vss 1f
Cw_r3a r3a vss 1f
Cw_r3b r3b vss 1f
Cw_r3c r3c vss 1f
Cw_r4a r4a vss 1f
Cw_r4b r4b vss 1f
Cw_r4c r4c vss 1f
* taps: 100 um to the switches and capacitors; vg 150 um on to the op-amp's input
Cw_tap75 tap75 vss 10f
Cw_tap25 tap25 vss 10f
Cw_vg vg vss 15f
* ref: 100 um to the comparator; the dummy stays beside the switches (20 um)
Cw_ref ref vss 10f
Cw_dum dum vss 2f
* switch logic: 20 um each
Cw_n75i n75i vss 2f
Cw_n75 n75 vss 2f
Cw_g75p g75p vss 2f
Cw_g75n g75n vss 2f
Cw_n25i n25i vss 2f
Cw_n25 n25 vss 2f
Cw_g25p g25p vss 2f
Cw_g25n g25n vss 2f
* drive: en 40 um, the NAND 20 um, drv 100 um to R
Cw_en en vss 4f
Cw_x x vss 2f
Cw_xm xm vss 1f
Cw_drv drv vss 10f
.ends derlo_ladder

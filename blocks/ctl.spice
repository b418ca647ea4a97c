* Derlo enable and start control
.subckt derlo_ctl en bias_ok cmp enb ph phb rst vdd vss

* ---- enb = not en: drives all the power-down inputs (a few hundred fF): 2u/5u
Xp0 enb en vdd vdd sg13_hv_pmos w=5u l=0.4u
Xn0 enb en vss vss sg13_hv_nmos w=2u l=0.45u

* ---- supply check: vok rises once VDD carries a PMOS and two NMOS thresholds
* On a slow ramp the op-amp and the comparator do not work below about 2 V at ss_cold, and a
* start released there decides its first turn from a wrong state (first full period 19% short
* at ss_cold on a 20 us ramp). |Vtp| + 2 Vtn tracks those blocks' headroom over process and
* temperature.

* load: PMOS units with their gates at vss, from vdd down to vt
* The load carries the check's whole current. PMOS units give about three times the resistance
* of NMOS ones per unit, so 14 of them hold the current under 0.5 uA at 3.6 V.
Xvl1 vdd vss vl1 vdd sg13_hv_pmos w=0.3u l=10u
Xvl2 vl1 vss vl2 vdd sg13_hv_pmos w=0.3u l=10u
Xvl3 vl2 vss vl3 vdd sg13_hv_pmos w=0.3u l=10u
Xvl4 vl3 vss vl4 vdd sg13_hv_pmos w=0.3u l=10u
Xvl5 vl4 vss vl5 vdd sg13_hv_pmos w=0.3u l=10u
Xvl6 vl5 vss vl6 vdd sg13_hv_pmos w=0.3u l=10u
Xvl7 vl6 vss vl7 vdd sg13_hv_pmos w=0.3u l=10u
Xvl8 vl7 vss vl8 vdd sg13_hv_pmos w=0.3u l=10u
Xvl9 vl8 vss vl9 vdd sg13_hv_pmos w=0.3u l=10u
* bypass: shorts the lower five units while okd is low, for about 0.2 V of hysteresis
Xvy vl9 okd vt vdd sg13_hv_pmos w=0.3u l=0.4u
Xvl10 vl9 vss vl10 vdd sg13_hv_pmos w=0.3u l=10u
Xvl11 vl10 vss vl11 vdd sg13_hv_pmos w=0.3u l=10u
Xvl12 vl11 vss vl12 vdd sg13_hv_pmos w=0.3u l=10u
Xvl13 vl12 vss vl13 vdd sg13_hv_pmos w=0.3u l=10u
Xvl14 vl13 vss vt vdd sg13_hv_pmos w=0.3u l=10u

* diodes and the EN switch at the foot
* narrow and long, so that each needs a little more than a threshold at the load's current
Xvh vt vt va vss sg13_hv_nmos w=0.3u l=4u
* as Xvh, 1.2 um2 of gate each (trip sigma 17 mV at ss_cold)
Xvn va va vsw vss sg13_hv_nmos w=0.3u l=4u
* a few mV at well under 1 uA; open while EN is low
Xvs vsw en vss vss sg13_hv_nmos w=1u l=0.45u

* detector: Xvd sees the load's drop and beats a mirrored share of the load's current once
* that drop reaches about one PMOS threshold
Xvd okd vt vdd vdd sg13_hv_pmos w=1u l=2u
* 0.4 of the diode's W/L
* Source on vss, not on the foot switch's node: with EN low that node would feed the load's
* current through Xvu into the clamped okd (1.8 uA at tt).
Xvu okd va vss vss sg13_hv_nmos w=0.3u l=10u

* power-up state
* The load's gate capacitance holds vt back on a fast ramp, which would turn Xvd on early.
* Cvt lifts vt with VDD and Cok holds okd at vss, so vok stays low until the check has current.
XCvt vdd vt cap_cmim w=7u l=7u
XCok okd vss cap_cmim w=3.6u l=3.6u
* EN low holds okd at vss (minimum clamp); vt then sits at vdd, Xvd is off and nothing draws
* current
Xvc okd enb vss vss sg13_hv_nmos w=0.3u l=0.45u

* supply fall
* Cvt drags vt down with a falling VDD and keeps Xvd on, and with no current in the stack
* nothing pulls okd low. Cg keeps VDD's last level less one NMOS threshold. Once VDD falls more
* than a PMOS threshold below it, Xf passes that charge to h, which lifts vt to VDD and empties
* okd. The check then reads "supply low" until VDD rises through its trip again.
* minimum width: it only tops up Cg
Xgd vdd vdd g vss sg13_hv_nmos w=0.3u l=1u
* 37 fF: enough charge to lift h past a threshold through the gates of Xpu and Xr
XCg g vss cap_cmim w=5u l=5u
* minimum switch, body on g so that it stays reverse-biased while VDD is below g
Xf h vdd g g sg13_hv_pmos w=0.3u l=0.4u
* h leaks down to about one NMOS threshold, where Xr still holds okd against leakage but gives
* way to Xvd once the stack conducts again
Xhl h h vss vss sg13_hv_nmos w=0.3u l=10u
* short and 0.5u wide: each beats Xvd (1u/2u) within a fraction of a microsecond
Xpu vdd h vt vss sg13_hv_nmos w=0.5u l=0.45u
Xr okd h vss vss sg13_hv_nmos w=0.5u l=0.45u

* output: lowv = not okd, vok = not lowv; minimum, vok drives one NAND input
Xlp lowv okd vdd vdd sg13_hv_pmos w=0.5u l=0.4u
Xln lowv okd vss vss sg13_hv_nmos w=0.3u l=0.45u
Xvip vok lowv vdd vdd sg13_hv_pmos w=0.5u l=0.4u
Xvin vok lowv vss vss sg13_hv_nmos w=0.3u l=0.45u

* ---- okb = NAND(en, bias_ok, vok): low only while all three are high
* No latch anywhere: every output follows the present inputs and the timer capacitor, which is
* emptied at once whenever en, bias_ok or vok is low, so every start is decided by level (DR-6).
Xp1a okb en      vdd vdd sg13_hv_pmos w=1u l=0.4u
Xp1b okb bias_ok vdd vdd sg13_hv_pmos w=1u l=0.4u
Xp1c okb vok     vdd vdd sg13_hv_pmos w=1u l=0.4u
Xn1a okb en      n1m vss sg13_hv_nmos w=1u l=0.45u
Xn1b n1m bias_ok n1n vss sg13_hv_nmos w=1u l=0.45u
Xn1c n1n vok     vss vss sg13_hv_nmos w=1u l=0.45u

* ---- settling timer: Rt = 1.64 MOhm (4 rhigh units w=0.5u l=125.5u, about 1000 squares) from
* a pmos switch into Ct = 1 pF; RC = 1.6 us typ and it tracks the ladder's and the integrator's
* rhigh and cmim over the corners (1.1 us at ss_hot_lowrc where T is shortest, 2.9 us at ss_cold
* where everything is slowest). No current while disabled (switch open) or once charged: its
* charge, Ct*VDD plus the Schmitt's shoot-through, 3-7 pC, is drawn once a start. The discharge
* nmos (2u, < 3 kOhm) empties Ct in about 10 ns as soon as en or bias_ok falls, so a 100 ns
* EN-low pulse restarts the time in full.
Xtp  tsrc okb vdd vdd sg13_hv_pmos w=1u l=0.4u
XRta tsrc ta  vss rhigh w=0.5u l=125.5u
XRtb ta   tb  vss rhigh w=0.5u l=125.5u
XRtc tb   tcc vss rhigh w=0.5u l=125.5u
XRtd tcc  tc  vss rhigh w=0.5u l=125.5u
XCt  tc vss cap_cmim w=25.77u l=25.77u
Xtd  tc okb vss vss sg13_hv_nmos w=2u l=0.45u

* ---- Schmitt trigger on tc (6T), every device 0.3u/10u: bounds the shoot-through current while
* tc creeps through the window to about 1 uA (0.5u/4u drew 3x more: ctl_tr logs); upper trip
* about 0.5 VDD, so about 0.7 RC.
Xsp1 sp  tc   vdd vdd sg13_hv_pmos w=0.3u l=10u
Xsp2 so  tc   sp  vdd sg13_hv_pmos w=0.3u l=10u
Xsp3 sp  so   vss vdd sg13_hv_pmos w=0.3u l=10u
Xsn1 sn  tc   vss vss sg13_hv_nmos w=0.3u l=10u
Xsn2 so  tc   sn  vss sg13_hv_nmos w=0.3u l=10u
Xsn3 sn  so   vdd vss sg13_hv_nmos w=0.3u l=10u
* done = not so
Xp2 done so vdd vdd sg13_hv_pmos w=1u l=0.4u
Xn2 done so vss vss sg13_hv_nmos w=0.5u l=0.45u

* ---- run = ok AND done (okb low AND done high) = NOR(okb, not done) -> as NAND(ok, done):
Xp3 ok okb vdd vdd sg13_hv_pmos w=1u l=0.4u
Xn3 ok okb vss vss sg13_hv_nmos w=0.5u l=0.45u
Xp4a runb ok   vdd vdd sg13_hv_pmos w=1u l=0.4u
Xp4b runb done vdd vdd sg13_hv_pmos w=1u l=0.4u
Xn4a runb ok   n4m vss sg13_hv_nmos w=1u l=0.45u
Xn4b n4m  done vss vss sg13_hv_nmos w=1u l=0.45u
Xp5 run runb vdd vdd sg13_hv_pmos w=2u l=0.4u
Xn5 run runb vss vss sg13_hv_nmos w=1u l=0.45u
* rst = not run: drives the 16u reset switch gate (about 40 fF); falls one gate after run rises,
* ph can rise two gates after run: both within about 1 ns
Xp6 rst run vdd vdd sg13_hv_pmos w=3u l=0.4u
Xn6 rst run vss vss sg13_hv_nmos w=1.5u l=0.45u

* ---- ph = cmp AND run: the loop path, two gates (NAND2, inverter); cmp's nmos next to the
* output. ph drives about 30 fF (ladder drive NAND, tap-switch logic, buffer, op-amp switches).
Xp7a phn cmp vdd vdd sg13_hv_pmos w=2u l=0.4u
Xp7b phn run vdd vdd sg13_hv_pmos w=1u l=0.4u
Xn7a phn cmp n7m vss sg13_hv_nmos w=2u l=0.45u
Xn7b n7m run vss vss sg13_hv_nmos w=2u l=0.45u
Xp8 ph phn vdd vdd sg13_hv_pmos w=4u l=0.4u
Xn8 ph phn vss vss sg13_hv_nmos w=1.5u l=0.45u
* phb = not ph (off the loop path)
Xp9 phb ph vdd vdd sg13_hv_pmos w=2u l=0.4u
Xn9 phb ph vss vss sg13_hv_nmos w=1u l=0.45u

* ---- cmp keeper: while en or bias_ok is low the comparator has no bias and cmp would float into
* the NAND: a weak nmos (0.3u/2u, a few uA at most) holds it at vss. Off while running.
Xkc cmp okb vss vss sg13_hv_nmos w=0.3u l=2u

* wire loads: 0.1 fF per um, at least 1 fF
* enb runs to every block (300 um), rst to the reset switch (150 um)
Cw_enb enb vss 30f
Cw_rst rst vss 15f
* ph to the ladder, the buffer and the op-amp (200 um); phb to the ladder and the op-amp (150 um)
Cw_ph ph vss 20f
Cw_phb phb vss 15f
* local nets: 10 to 20 um each
Cw_okb okb vss 2f
Cw_n1m n1m vss 1f
Cw_n1n n1n vss 1f
Cw_vt vt vss 1f
Cw_va va vss 1f
Cw_vsw vsw vss 1f
Cw_okd okd vss 1f
* the load: 14 devices in one row, 150 um
Cw_vl vl7 vss 15f
Cw_lowv lowv vss 1f
Cw_vok vok vss 1f
Cw_tsrc tsrc vss 1f
Cw_ta ta vss 1f
Cw_tb tb vss 1f
Cw_tcc tcc vss 1f
Cw_tc tc vss 2f
Cw_sp sp vss 1f
Cw_so so vss 1f
Cw_sn sn vss 1f
Cw_done done vss 1f
Cw_ok ok vss 1f
Cw_runb runb vss 1f
Cw_n4m n4m vss 1f
Cw_run run vss 2f
Cw_phn phn vss 2f
Cw_n7m n7m vss 1f
.ends derlo_ctl

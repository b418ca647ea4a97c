Derlo model run: integrator error, offset, taps and drive switches

* the oscillator with its comparator's decision taken from a source
* The comparator stays in place as the load of tri_i and ref, but its output goes to a dummy
* node. cmp comes from a source through two inverters: high at t1, a quarter period after the
* release, and low again at t2 = t1 + RC, so the triangle rises from vg, turns at the upper tap,
* falls a whole half period, turns at the lower tap and rises a whole half period.
Xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
Xctl en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
Xopa vg sum tri_i ib_opa ph phb enb vdd vss derlo_opamp
Xcmp tri_i ref cmpx ib_cmp enb vdd vss derlo_comp
Xlad ph phb enb vg ref drv vdd vss derlo_ladder
Xrc drv sum tri_i tri rst vss derlo_rc
Xbuf ph enb clk vdd vss derlo_buf
Cclk clk 0 1p
Ctri tri 0 3p
.include benches/reference.spice
Xref ibias vdd vss ibias_reference
Cibias ibias 0 1p

* decision source, 5 ns edges
Vsq sq 0 pwl(0 0 {t1} 0 {t1+5n} {vdd} {t1+thalf} {vdd} {t1+thalf+5n} 0)
Xi1p sqb sq vdd vdd sg13_hv_pmos w=2u l=0.4u
Xi1n sqb sq vss vss sg13_hv_nmos w=1u l=0.45u
Xi2p cmp sqb vdd vdd sg13_hv_pmos w=2u l=0.4u
Xi2n cmp sqb vss vss sg13_hv_nmos w=1u l=0.45u

* supply, EN at 1 us
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Venin enin 0 pwl(0 0 1u 0 1.01u {vdd})

* EN from a gate on VDD through 1 kOhm (DR-36)
Xen enin en vdd vss en_driver
.csparam vddv={vdd}
.csparam trv={trel}
.csparam t1v={t1}
.csparam thv={thalf}
.csparam rv={rbare}

.control
save v(sum) v(vg) v(tri_i) v(drv) v(xlad.tap75) v(xlad.tap25)
let t2 = t1v + thv
let tstop = t2 + thv
set tstopv = "$&tstop"
* With a 20 ns step limit and EN from a B-source the IBIAS node stopped the run with 'timestep
* too small' just before EN at -40 to 20 C.
tran 2n $tstopv 0 5n uic

* windows on the straight ramps
* The first rising one starts 40 % into the quarter period, after the op-amp has settled from
* the release; the others are the middle 60 % of their half periods.
let qa = trv + 0.2*thv
let qb = t1v - 0.05*thv
let fa = t1v + 0.2*thv
let fb = t1v + 0.8*thv
let ua = t2 + 0.2*thv
let ub = t2 + 0.8*thv
let err = v(sum) - v(vg)
meas tran m_dn avg err from=$&fa to=$&fb
meas tran m_up avg err from=$&ua to=$&ub
meas tran vsum_dn avg v(sum) from=$&fa to=$&fb
meas tran vsum_up avg v(sum) from=$&ua to=$&ub
meas tran vdrv_dn avg v(drv) from=$&fa to=$&fb
meas tran vdrv_up avg v(drv) from=$&ua to=$&ub
meas tran vg_avg avg v(vg) from=$&fa to=$&ub
meas tran tri_qa find v(tri_i) at=$&qa
meas tran tri_qb find v(tri_i) at=$&qb
meas tran tri_fa find v(tri_i) at=$&fa
meas tran tri_fb find v(tri_i) at=$&fb
meas tran tri_ua find v(tri_i) at=$&ua
meas tran tri_ub find v(tri_i) at=$&ub

* ramp error and offset: half the difference and the mean of sum - vg over the two halves
let eps_mv = 1e3*(m_dn - m_up)/2
let vos_op_mv = 1e3*(m_dn + m_up)/2

* taps as shares of VDD, each where the triangle meets it
* While the triangle ramps, the comparator's input couples it into ref, so the active tap drifts
* a few mV towards it over the half period; the thresholds are read where the oscillator's
* triangle would cross them, about one loop delay before each turn (at the end of the run for
* the upper one).
let x_lo = t2 - 15n
let x_hi = t2 + thv - 15n
meas tran t25_x find v(xlad.tap25) at=$&x_lo
meas tran t75_x find v(xlad.tap75) at=$&x_hi
let tap_hi = t75_x/vddv
let tap_vg = vg_avg/vddv
let tap_lo = t25_x/vddv

* drive switches: drop over the switch against the current that R carries
let i_dn = (vdrv_dn - vsum_dn)/rv
let i_up = (vsum_up - vdrv_up)/rv
let rsw_p_ohm = (vddv - vdrv_dn)/i_dn
let rsw_n_ohm = vdrv_up/i_up

* slopes of tri_i
let s_q = (tri_qb - tri_qa)/(qb - qa)
let s_dn = (tri_fa - tri_fb)/(fb - fa)
let s_up = (tri_ub - tri_ua)/(ub - ua)
let s_dn_v_us = s_dn*1e-6
let s_up_v_us = s_up*1e-6

* the turns: the straight ramps on either side carried to the instant drv crosses mid-swing;
* the gap is the step that tri_i takes at the turn (the 2 eps step, Rz's head start and the
* op-amp's settling together), counted positive against the new ramp
let look1 = t1v - 10n
let look2 = t2 - 10n
meas tran tsw1 when v(drv)=0.5*vddv rise=1 td=$&look1
meas tran tsw2 when v(drv)=0.5*vddv fall=1 td=$&look2
let hi_before = tri_qb + s_q*(tsw1 - qb)
let hi_after = tri_fa + s_dn*(fa - tsw1)
let lo_before = tri_fb - s_dn*(tsw2 - fb)
let lo_after = tri_ua - s_up*(ua - tsw2)
let turn_hi_mv = 1e3*(hi_after - hi_before)
let turn_lo_mv = 1e3*(lo_before - lo_after)
print eps_mv vos_op_mv tap_hi tap_vg tap_lo rsw_p_ohm rsw_n_ohm s_dn_v_us s_up_v_us
print turn_hi_mv turn_lo_mv
.endc
.end

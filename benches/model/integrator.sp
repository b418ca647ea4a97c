Derlo model run: integrator error, offset, taps and drive switches

* the oscillator with its comparator's decision taken from a source
* The comparator stays in place as the load of tri_i and ref, but its output goes to a dummy
* node. cmp comes from a step through two inverters at t1, a quarter period after the release,
* so the triangle rises from vg to the upper tap and then falls for most of a half period.
Xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
Xctl en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
Xopa vg sum tri_i ib_opa ph phb enb vdd vss derlo_opamp
Xcmp tri_i ref cmpx ib_cmp enb vdd vss derlo_comp
Xlad ph phb enb vg ref drv vdd vss derlo_ladder
Xrc drv sum tri_i tri rst vss derlo_rc
Xbuf ph enb clk vdd vss derlo_buf
Cclk clk 0 1p
Ctri tri 0 3p
Iibias vdd ibias 4u
Cibias ibias 0 1p

* decision source: low until t1, 5 ns edge
Vsq sq 0 pwl(0 0 {t1} 0 {t1+5n} {vdd})
Xi1p sqb sq vdd vdd sg13_hv_pmos w=2u l=0.4u
Xi1n sqb sq vss vss sg13_hv_nmos w=1u l=0.45u
Xi2p cmp sqb vdd vdd sg13_hv_pmos w=2u l=0.4u
Xi2n cmp sqb vss vss sg13_hv_nmos w=1u l=0.45u

* supply, EN at 1 us
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
.csparam vddv={vdd}
.csparam trv={trel}
.csparam t1v={t1}
.csparam thv={thalf}
.csparam rv={rbare}

.control
save v(sum) v(vg) v(tri_i) v(drv) v(xlad.tap75) v(xlad.tap25) v(ph)
let tstop = t1v + 0.85*thv
set tstopv = "$&tstop"
tran 2n $tstopv 0 20n uic

* rising ramp (drv low) from the release to t1, falling ramp (drv high) after t1
* The rising window starts 40 % into the quarter period, after the op-amp has settled from the
* release; the falling one is the middle 60 % of the half period.
let ua = trv + 0.2*thv
let ub = t1v - 0.05*thv
let fa = t1v + 0.2*thv
let fb = t1v + 0.8*thv
set fav = "$&fa"
set fbv = "$&fb"
set uav = "$&ua"
set ubv = "$&ub"
let err = v(sum) - v(vg)
meas tran m_dn avg err from=$fav to=$fbv
meas tran m_up avg err from=$uav to=$ubv
meas tran vsum_dn avg v(sum) from=$fav to=$fbv
meas tran vsum_up avg v(sum) from=$uav to=$ubv
meas tran vdrv_dn avg v(drv) from=$fav to=$fbv
meas tran vdrv_up avg v(drv) from=$uav to=$ubv
meas tran vg_avg avg v(vg) from=$uav to=$fbv
meas tran t75_avg avg v(xlad.tap75) from=$uav to=$fbv
meas tran t25_avg avg v(xlad.tap25) from=$uav to=$fbv
meas tran tri_fa find v(tri_i) at=$fav
meas tran tri_fb find v(tri_i) at=$fbv
meas tran tri_ua find v(tri_i) at=$uav
meas tran tri_ub find v(tri_i) at=$ubv

* ramp error and offset: half the difference and the mean of sum - vg over the two halves
let eps_mv = 1e3*(m_dn - m_up)/2
let vos_op_mv = 1e3*(m_dn + m_up)/2

* taps as shares of VDD
let tap_hi = t75_avg/vddv
let tap_vg = vg_avg/vddv
let tap_lo = t25_avg/vddv

* drive switches: drop over the switch against the current that R carries
let i_dn = (vdrv_dn - vsum_dn)/rv
let i_up = (vsum_up - vdrv_up)/rv
let rsw_p_ohm = (vddv - vdrv_dn)/i_dn
let rsw_n_ohm = vdrv_up/i_up

* slopes of tri_i
let s_dn = (tri_fa - tri_fb)/(fb - fa)
let s_up = (tri_ub - tri_ua)/(ub - ua)
let s_dn_v_us = s_dn*1e-6
let s_up_v_us = s_up*1e-6

* the turn: both straight ramps carried to the instant drv crosses mid-swing; the gap between
* them is the step that tri_i takes at the turn (the 2 eps step, Rz's head start and the
* op-amp's settling together)
let tlook = t1v - 10n
meas tran tsw when v(drv)=0.5*vddv rise=1 td=$&tlook
let tri_up_sw = tri_ub + s_up*(tsw - ub)
let tri_dn_sw = tri_fa + s_dn*(fa - tsw)
let turn_step_mv = 1e3*(tri_dn_sw - tri_up_sw)
print eps_mv vos_op_mv tap_hi tap_vg tap_lo rsw_p_ohm rsw_n_ohm s_dn_v_us s_up_v_us turn_step_mv
.endc
.end

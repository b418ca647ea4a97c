Derlo drive switch resistance

* drive as the oscillator uses it
* derlo_ladder alone, enabled, with derlo_rc's R on drv. sum is held at VDD/2 in place of the
* op-amp's virtual ground, so R draws its operating current, VDD/(2R), through whichever switch
* is on, and Vsum reads it.
Xlad ph phb enb vg ref drv vdd vss derlo_ladder
Xrc drv sum tri_i tri rst vss derlo_rc
Vsum sum 0 {vdd/2}
Ctri tri vss 3p
* close the reset switch so that tri_i has a DC path
Vrst rst 0 {vdd}

* ph and phb from sg13_hv inverters sized as derlo_ctl's
* The first is driven through 1 kOhm by a source that turns ph from high to low at 3 us with a
* 3 ns edge.
Vphn phs 0 pwl(0 0 3u 0 3.003u {vdd})
Rphn phs phn 1k
Xpa ph phn vdd vdd sg13_hv_pmos w=4u l=0.4u
Xna ph phn vss vss sg13_hv_nmos w=1.5u l=0.45u
Xpb phb ph vdd vdd sg13_hv_pmos w=2u l=0.4u
Xnb phb ph vss vss sg13_hv_nmos w=1u l=0.45u
Cw_ph ph vss 20f
Cw_phb phb vss 15f

* supplies
* Start from all zero with VDD ramping, as the oscillator's benches do: an operating point of
* derlo_ladder alone fell back to a transient one at tt (Derlo design notes, "Level shifter and
* drive switches").
Vdd vdd 0 pwl(0 0 200n {vdd})
Vss vss 0 0
Venb enb 0 0

.control
save v(vdd) v(drv) v(ph) i(vsum)
tran 10n 6u 0 10n uic

* average each state over its last microsecond
let vdrop = v(vdd) - v(drv)
meas tran vp avg vdrop from=1.9u to=2.9u
meas tran ip avg i(vsum) from=1.9u to=2.9u
meas tran php avg v(ph) from=1.9u to=2.9u
meas tran vn avg v(drv) from=4.9u to=5.9u
meas tran in avg i(vsum) from=4.9u to=5.9u
meas tran phl avg v(ph) from=4.9u to=5.9u

* large-signal V/I at R's own current
* At a drop of 0.3 mV the switch is deep in its linear region, so V/I equals its small-signal
* channel resistance to far better than 1%.
let drive_i_ua = 1e6*(ip - in)/2
let drive_rsw_p_ohm = vp/ip
let drive_rsw_n_ohm = vn/(-in)
let drive_rsw_ohm = max(drive_rsw_p_ohm, drive_rsw_n_ohm)
print php phl drive_i_ua drive_rsw_p_ohm drive_rsw_n_ohm drive_rsw_ohm
.endc
.end

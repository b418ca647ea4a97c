Derlo supply check trip
* derlo_ctl with EN and bias_ok tied to VDD, as in a power-up with EN high, and cmp at VSS.
* Two copies run side by side. Xctl sees VDD rise from 0 at 10 mV/us, slowly against every node
* of the check, hold for 20 us and fall at the same rate to 1.0 V. Xfast sees VDD rise from 0 in
* 1 us and stay. Xdip sees the same 1 us rise, then a dip to 1.0 V in 1 us that holds 10 us.
Xctl vdd vdd vss enb ph phb rst vdd vss derlo_ctl
Xfast vddf vddf vss enbf phf phbf rstf vddf vss derlo_ctl
Xdip vddd vddd vss enbd phd phbd rstd vddd vss derlo_ctl
.param trise={vdd*100u} ttop={vdd*100u + 20u} tlow={vdd*100u + 20u + (vdd - 1)*100u}
Vdd vdd 0 pwl(0 0 {trise} {vdd} {ttop} {vdd} {tlow} 1 {tlow + 10u} 1)
Vddf vddf 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd} 60u {vdd} 61u 1 71u 1 72u {vdd})
.csparam ttopv={ttop}
.csparam tend={tlow + 10u}
Vss vss 0 0

* loads
Cph ph 0 30f
Cphb phb 0 15f
Crst rst 0 40f
Cenb enb 0 300f
Cphf phf 0 30f
Cphbf phbf 0 15f
Crstf rstf 0 40f
Cenbf enbf 0 300f
Cphd phd 0 30f
Cphbd phbd 0 15f
Crstd rstd 0 40f
Cenbd enbd 0 300f

.control
* Ramp from all zero: the control has no operating point at a low supply that ngspice finds, and
* a DC sweep fell back to a transient operating point at ss_cold and ff_cold.
save v(vdd) v(xctl.vok) i(vdd) v(vddf) v(xfast.vok) v(vddd) v(xdip.vok)
tran 20n $&tend 0 20n uic
echo slow ramp done

* rising trip and the level at 1.5 V
* The trip is vok's last rise through half of VDD before the top. Below about 1.2 V at -40 C no
* gate switches and vok may follow VDD, so an earlier rise is not the trip. With no rise at all
* the figure is not printed and the run fails.
let above = (v(xctl.vok) gt 0.5*v(vdd)) * (time lt ttopv)
let npts = length(above)
let rise_index = (above[1,npts-1] gt above[0,npts-2]) * vector(npts-1)
let itrip = vecmax(rise_index) + 1
let vok_trip_v = v(vdd)[itrip]
meas tran vok_at_1v5 find v(xctl.vok) at=150u

* check current, settled at the top
let idd = -i(vdd)
let tflat = ttopv - 5u
meas tran idd_top avg idd from=$&tflat to=$&ttopv
let ctl_idd_ua = 1e6*idd_top

* falling level
meas tran tfall when v(xctl.vok)=0.5*v(vdd) fall=1 td=$&ttopv
meas tran vok_fall_v find v(vdd) at=tfall
let vok_hyst_v = vok_trip_v - vok_fall_v
echo rise at $&vok_trip_v V, fall at $&vok_fall_v V

* fast ramp
* vok's last rise marks the trip. Every rise of vok above half of VDD while VDD is still under
* the falling level counts as an early release.
meas tran tfast when v(xfast.vok)=0.5*v(vddf) rise=last
meas tran vok_fast_trip_v find v(vddf) at=tfast
let early = (v(xfast.vok) gt 0.5*v(vddf)) * (v(vddf) lt vok_fall_v)
let npts = length(early)
let early_rises = (early[1,npts-1] gt early[0,npts-2])
let vok_fast_early = mean(early_rises)*length(early_rises) + early[0]
echo fast ramp: vok rises at $&vok_fast_trip_v V

* dip
* vok must fall below half of VDD while VDD sits at 1.0 V, whatever else holds the start.
let dipped = (v(xdip.vok) lt 0.5*v(vddd)) * (time gt 61u) * (time lt 71u)
let vok_dip_missed = 1 - vecmax(dipped)
meas tran vok_dip_max max v(xdip.vok) from=61u to=71u
echo dip to 1.0 V: vok at most $&vok_dip_max V

if vecmax(rise_index) > 0
  print vok_trip_v vok_at_1v5 ctl_idd_ua vok_fall_v vok_hyst_v vok_fast_trip_v vok_fast_early
  print vok_dip_missed
else
  echo no rise of vok on the slow ramp
  print vok_at_1v5 ctl_idd_ua vok_fall_v vok_fast_trip_v vok_fast_early vok_dip_missed
end
.endc
.end

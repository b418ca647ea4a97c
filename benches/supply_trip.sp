Derlo supply check window
Xctl vdd vdd vss enb ph phb rst vdd vss derlo_ctl
.param trise={vdd*100u} ttop={vdd*100u + 20u} tlow={vdd*100u + 20u + (vdd - 1)*100u}
Vdd vdd 0 pwl(0 0 {trise} {vdd} {ttop} {vdd} {tlow} 1 {tlow + 10u} 1)
.csparam ttopv={ttop}
.csparam tend={tlow + 10u}
Vss vss 0 0

* loads
Cph ph 0 30f
Cphb phb 0 15f
Crst rst 0 40f
Cenb enb 0 300f

.control
* ramp from all zero at 10 mV/us, hold 20 us, fall at the same rate to 1.0 V
save v(vdd) v(xctl.vok)
tran 20n $&tend 0 20n uic

* find the rising trip
* The trip is vok's last rise through half of VDD before the top, because below about 1.2 V at
* -40 C no gate switches and vok may follow VDD.
let above = (v(xctl.vok) gt 0.5*v(vdd)) * (time lt ttopv)
let npts = length(above)
let rise_index = (above[1,npts-1] gt above[0,npts-2]) * vector(npts-1)
let itrip = vecmax(rise_index) + 1
let vok_trip_v = v(vdd)[itrip]

* find the falling level
meas tran tfall when v(xctl.vok)=0.5*v(vdd) fall=1 td=$&ttopv
meas tran vok_fall_v find v(vdd) at=tfall
echo rise at $&vok_trip_v V, fall at $&vok_fall_v V
if vecmax(rise_index) > 0
  print vok_trip_v vok_fall_v
else
  echo no rise of vok on the slow ramp
  print vok_fall_v
end
.endc
.end

Derlo supply check trip
* derlo_ctl with EN and bias_ok tied to VDD, as in a power-up with EN high, and cmp at VSS. VDD
* ramps from 0 at 10 mV/us, slowly against every node of the check; vok_trip_v is the
* supply where vok crosses half of it on the way up, and vok_at_1v5 its level at 1.5 V. The search
* starts at 1.3 V: below about 1.2 V at -40 C no gate of the control switches, and vok follows
* VDD there.
Xctl vdd vdd vss enb ph phb rst vdd vss derlo_ctl
Vdd vdd 0 pwl(0 0 {vdd*100u} {vdd} {vdd*100u + 10u} {vdd})
.csparam tend={vdd*100u + 10u}
Vss vss 0 0
Cph ph 0 30f
Cphb phb 0 15f
Crst rst 0 40f
Cenb enb 0 300f

.control
* Ramp from all zero: the control has no operating point at a low supply that ngspice finds, and
* a DC sweep fell back to a transient operating point at ss_cold and ff_cold.
save v(vdd) v(xctl.vok) i(vdd)
tran 100n $&tend 0 100n uic
meas tran ttrip when v(xctl.vok)=0.5*v(vdd) rise=1 td=130u
meas tran vok_trip_v find v(vdd) at=ttrip
meas tran vok_at_1v5 find v(xctl.vok) at=150u
let idd = -i(vdd)
let tflat = tend - 5u
meas tran idd_top avg idd from=$&tflat to=$&tend
let ctl_idd_ua = 1e6*idd_top
print vok_trip_v vok_at_1v5 ctl_idd_ua
.endc
.end

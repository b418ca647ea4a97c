Derlo supply check trip
* derlo_ctl with EN and bias_ok tied to VDD, as in a power-up with EN high, and cmp at VSS. VDD is
* swept up; vok_trip_v is the supply where vok crosses half of it on the way up. The sweep starts
* its search at 1.3 V, below which no block of the oscillator works and vok has no meaning.
Xctl vdd vdd vss enb ph phb rst vdd vss derlo_ctl
Vdd vdd 0 {vdd}
Vss vss 0 0
Cph ph 0 30f
Cphb phb 0 15f
Crst rst 0 40f
Cenb enb 0 300f

.control
dc vdd 0.2 3.6 0.005
meas dc vok_trip_v when v(xctl.vok)=0.5*v(vdd) rise=1 from=1.3
meas dc vok_low find v(xctl.vok) at=1.0
let idd = -i(vdd)
meas dc idd_3v find idd at=3.0
let ctl_idd_ua = 1e6*idd_3v
let vok_at_1v = vok_low
print vok_trip_v vok_at_1v ctl_idd_ua
.endc
.end

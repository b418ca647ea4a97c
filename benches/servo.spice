* Derlo bench servo and sentinel

* DC-only servo across a node and the input that sets it: a follower with a level shift at DC,
* open above a few Hz
.subckt servo_shift sense force
Lsv sense held 1G
Vlev held force dc 0
.ends

* DC-only servo that drives an op-amp input from the output
* force = ref + (sense - level), with sense through 1 GH into 1 F (a low-pass near 5 uHz). The
* controlled source draws no current, so without the 1 F the inductor would pass the AC on and
* close the loop.
.subckt servo_input sense ref force
Lsv sense filtered 1G
Csv filtered 0 1
Vlev level 0 dc 0
Esv force ref filtered level 1
.ends

* sentinel for the operating points
* A true operating point leaves sen at 1 V, while ngspice's fallback to a transient one, which
* also makes a new plot, leaves it near 0 through 1 nF.
.subckt servo_sentinel sen
Vsen feed 0 1
Rsen feed sen 1G
Csen sen 0 1n
.ends

* Derlo clock buffer
.subckt derlo_buf ph enb clk vdd vss
* local en = not enb (static, not timed; minimum devices)
Xpe en enb vdd vdd sg13_hv_pmos w=0.6u l=0.4u
Xne en enb vss vss sg13_hv_nmos w=0.3u l=0.45u
* stage 1: NAND2(ph, en), small so ph sees about 5 fF; drives the output stage's 25 fF
Xn1 xb ph  xm  vss sg13_hv_nmos w=1u l=0.45u
Xn2 xm en  vss vss sg13_hv_nmos w=1u l=0.45u
Xp1 xb ph  vdd vdd sg13_hv_pmos w=1.5u l=0.4u
Xp2 xb en  vdd vdd sg13_hv_pmos w=0.6u l=0.4u
* stage 2: 1 pF in <= 10 ns (10-90%) at ss_hot (3.0 V, 125 C) needs a switching resistance
* under about 4.5 kOhm: nmos 2u, pmos 6u give edges of about 4-5 ns there; no bigger, since its
* own gate and junction charge adds to the 0.33 uA that 1 pF at 100 kHz already costs
Xp3 clk xb vdd vdd sg13_hv_pmos w=6u l=0.4u
Xn3 clk xb vss vss sg13_hv_nmos w=2u l=0.45u

* wire loads: 0.1 fF per um, at least 1 fF
Cw_en en vss 1f
Cw_xb xb vss 2f
Cw_xm xm vss 1f
* clk: 50 um to the pin
Cw_clk clk vss 5f
.ends derlo_buf

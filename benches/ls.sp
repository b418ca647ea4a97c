Derlo clock level shifter: CLK to the core supply

* clock path as in the oscillator
* ph comes from an sg13_hv inverter like derlo_ctl's output stage, driven through 1 kOhm by a
* 100 kHz square wave with 3 ns edges; derlo_buf makes CLK into its 1 pF, and the shifter
* takes CLK to VDDC.
Vsq sq 0 pulse({vdd} 0 1u 3n 3n 5u 10u)
Rsq sq sqr 1k
Xpi ph sqr vdd vdd sg13_hv_pmos w=4u l=0.4u
Xni ph sqr vss vss sg13_hv_nmos w=1.5u l=0.45u
Cw_ph ph vss 20f
Xbuf ph enb clk vdd vss derlo_buf
Cclk clk vss 1p
Xls clk out vddc vss derlo_ls

* next stage: a core-side input of sg13g2_inv_1 size and 5 fF of wire
* It runs from its own VDDC source, so that idd_vddc is the shifter's own current.
Xpl outb out vddl vddl sg13_lv_pmos w=1.12u l=0.13u
Xnl outb out vss  vss  sg13_lv_nmos w=0.74u l=0.13u
Cw_out out vss 5f
Cw_outb outb vss 2f

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddc vddc 0 {vddc}
Vddl vddl 0 {vddc}
Venb enb 0 0

.csparam vddv={vdd}
.csparam vddcv={vddc}
.control
save v(clk) v(out) i(vddc)
tran 2n 21.2u

* find the edges of CLK at VDD/2 and of out at VDDC/2
* Each time is taken as a difference inside meas, because a meas result keeps only seven digits
* and an absolute time near 10 us would round a delay to 10 ps.
let vh = vddv/2
let vch = vddcv/2
meas tran dr trig v(clk) val=vh rise=2 targ v(out) val=vch rise=2
meas tran df trig v(clk) val=vh fall=2 targ v(out) val=vch fall=2
meas tran hc1 trig v(clk) val=vh rise=1 targ v(clk) val=vh fall=1
meas tran hc2 trig v(clk) val=vh rise=2 targ v(clk) val=vh fall=2
meas tran pc trig v(clk) val=vh rise=1 targ v(clk) val=vh rise=3
meas tran ho1 trig v(out) val=vch rise=1 targ v(out) val=vch fall=1
meas tran ho2 trig v(out) val=vch rise=2 targ v(out) val=vch fall=2
meas tran po trig v(out) val=vch rise=1 targ v(out) val=vch rise=3
meas tran tcr1 when v(clk)=vh rise=1
meas tran tcr3 when v(clk)=vh rise=3
meas tran ivddc avg i(vddc) from=tcr1 to=tcr3

* delays in the second period; duty over the two whole periods
let ls_delay_rise_ns = 1e9*dr
let ls_delay_fall_ns = 1e9*df
let duty_clk_pct = 100*(hc1 + hc2)/pc
let duty_out_pct = 100*(ho1 + ho2)/po
let ls_duty_shift_pct = duty_out_pct - duty_clk_pct
let ls_idd_vddc_ua = -1e6*ivddc
print duty_clk_pct duty_out_pct
print ls_delay_rise_ns ls_delay_fall_ns ls_duty_shift_pct ls_idd_vddc_ua
.endc
.end

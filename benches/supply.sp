Derlo period against the supply
* derlo_osc at VDD = 3.0, 3.3 and 3.6 V at this corner's process and temperature (the row is
* taken at tt, 27 C). Each point starts from EN low (EN rises at 1 us) and writes its own file,
* supply_<vdd>.txt, after the files of earlier runs are removed, so that no point can report
* another's period (the design review's DR-7). The post script tools/osc_extract.py takes the
* settled period of each and prints period_change_pct = 100*(Tmax - Tmin)/T(3.3 V).
* 70 us covers EN, settling, the first full period and two more at the slowest corner (16 us).
.include blocks/osc.spice
Xosc vdd vss ibias en clk tri derlo_osc
* VDD ramps up in 200 ns from an all-zero start (uic), to the point's supply vsup, as in the osc
* bench (Derlo design notes, "Benches")
.param vsup={vdd}
Vdd vdd 0 pwl(0 0 200n {vsup})
Vss vss 0 0
Iibias vdd ibias 4u
* the IBIAS pin carries 1 pF of pad, as TRI does
Cibias ibias 0 1p
Ben en 0 v = v(vdd)*min(max((time - 1u)/10n, 0), 1)
Cclk clk 0 1p
Ctri tri 0 3p
.control
shell rm -f supply_3.0.txt supply_3.3.txt supply_3.6.txt
set wr_singlescale
set wr_vecnames
* one run a supply; {$v} ends the variable's name before '.txt'
foreach v 3.0 3.3 3.6
  alterparam vsup = $v
  reset
  save v(clk) v(en)
  tran 2n 70u 0 5n uic
  wrdata supply_{$v}.txt v(clk) v(en)
  destroy all
end
.endc
.end

* Derlo integrating R and C
.subckt derlo_rc drv sum tri_i tri rst vss

* input resistor, 500 kOhm typical
* Four rhigh units of 125 kOhm, each 1.4u x 121.2u (92 effective squares, 170 um2). R's own
* mismatch enters the period one for one: twice the area of a 1u x 84.45u unit brings it to 0.19%
* sigma, so the period's 3-sigma sum with the taps and the comparator stays within 1.5%. The
* distributed capacitance (about 85 fF) delays the current by about 7 ns a half period.
XRa drv ra  vss rhigh w=1.4u l=121.2u
XRb ra  rb  vss rhigh w=1.4u l=121.2u
XRc rb  rc  vss rhigh w=1.4u l=121.2u
XRd rc  sum vss rhigh w=1.4u l=121.2u

* integrating capacitor, 10 pF
* Four 2.5 pF cap_cmim of 40.78 um square (the kit allows 8 pF a device). The top plate is on sum;
* the bottom plate, with the substrate parasitic, is driven through Rz.
XCa sum bot cap_cmim w=40.78u l=40.78u
XCb sum bot cap_cmim w=40.78u l=40.78u
XCc sum bot cap_cmim w=40.78u l=40.78u
XCd sum bot cap_cmim w=40.78u l=40.78u

* delay compensation
* Rz steps tri_i ahead of the capacitor by I*Rz while C charges, so tri_i meets each threshold
* Rz*C early and the period loses 4*Rz*C against the loop's fixed delay at each turn. One fixed
* value at every corner: rsil, whose +3100 ppm/K follows a loop delay that grows with temperature.
* Four units of 0.5u x 26u (51 squares each, about 0.37 kOhm at 27 C; Rz about 1.5 kOhm, Rz*C
* about 15 ns typical), by minimax of the period error over the five corners, set to centre
* ss_hot_lowrc, where the mismatch row is judged.
XZa bot za  vss rsil w=0.5u l=26u
XZb za  zb  vss rsil w=0.5u l=26u
XZc zb  zc  vss rsil w=0.5u l=26u
XZd zc  tri_i vss rsil w=0.5u l=26u

* reset switch across C and Rz
* Ron about 1.6 kOhm at ss_hot with the source at VDD/2 (16u); with Rz the 10 pF empties with a
* time constant under 60 ns at the slowest corner. Minimum length keeps its channel charge (about
* 30 fC, under 3 mV on C) small at release. Off leakage about 1 pA at 125 C.
XSW sum rst tri_i vss sg13_hv_nmos w=16u l=0.45u ng=2

* test pin resistor, 20 kOhm rppd (77 squares)
XRt tri_i tri vss rppd w=1u l=77.8u

* wire loads: 0.1 fF per um, at least 1 fF
Cw_ra  ra  vss 1f
Cw_rb  rb  vss 1f
Cw_rc  rc  vss 1f
* sum: 100 um from the resistor bank over the capacitors to the op-amp's input
Cw_sum sum vss 10f
* tri_i: 150 um from the op-amp's output to Rz, the reset switch, the comparator and the pin resistor
Cw_tri tri_i vss 15f
* bot: 60 um along the capacitor bank
Cw_bot bot vss 6f
Cw_za  za  vss 1f
Cw_zb  zb  vss 1f
Cw_zc  zc  vss 1f
.ends derlo_rc

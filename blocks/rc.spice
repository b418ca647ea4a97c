* derlo_rc: integrating R and C, reset switch across C, 20 kOhm to the TRI pin [DR-9]
* Ports: drv (from the ladder's drive), sum (op-amp -), tri_i (op-amp output, comparator +),
* tri (pin), rst (from ctl, high = C shorted), vss.
* Sized in sizing runs of the block alone at each corner (not committed; Derlo design notes, "First whole oscillator").
.subckt derlo_rc drv sum tri_i tri rst vss

* ---- R = 500 kOhm typ: 4 equal units of rhigh w=1u l=84.45u (125 kOhm each; 338 drawn squares,
* 352 effective with weff = w - 0.04u). Why w = 1 um: the etch bias (0.04 um) and its spread
* move R half as much as at 0.5 um; the same width as the ladder units, so rhigh tracks in both;
* the distributed capacitance to the substrate stays about 50 fF (its delay R*Cp/6 = 4 ns a
* half period, 0.08%); 338 um^2 keeps 1/f noise low. Units written one by one; bn on vss.
XRa drv ra  vss rhigh w=1u l=84.45u
XRb ra  rb  vss rhigh w=1u l=84.45u
XRc rb  rc  vss rhigh w=1u l=84.45u
XRd rc  sum vss rhigh w=1u l=84.45u

* ---- C = 10 pF: 4 equal cap_cmim of 40.78 um square (2.5 pF each; the kit allows 8 pF a
* device), top plate (PLUS) on sum, bottom plate (MINUS, with the substrate parasitic) on
* tri_i, which the op-amp drives
XCa sum tri_i cap_cmim w=40.78u l=40.78u
XCb sum tri_i cap_cmim w=40.78u l=40.78u
XCc sum tri_i cap_cmim w=40.78u l=40.78u
XCd sum tri_i cap_cmim w=40.78u l=40.78u

* ---- reset switch: NMOS, gate rst. Worst case the source sits at vg = VDD/2 (Vgs 1.5 V with
* 1.5 V of body bias at 3.0 V): 16u gives Ron about 1.6 kOhm at ss_hot, so 10 pF falls from
* 1.5 V to 15 mV in 73 ns at worst (limit 300 ns). Off leakage about 1 pA at 125 C.
* L = 0.45u (minimum) keeps its channel charge (about 30 fC) small: < 3 mV on C at release.
XSW sum rst tri_i vss sg13_hv_nmos w=16u l=0.45u ng=2

* ---- 20 kOhm rppd to the pin [DR-9] (260 Ohm/sq, 77 squares)
XRt tri_i tri vss rppd w=1u l=77.8u
.ends derlo_rc

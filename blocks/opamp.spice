* Derlo integrator op-amp

* composite cells
* Two units in parallel (drain side, D) over two in series (source side, S): D has four times the
* W/L of S, so S works in triode and lifts the middle node, the self-cascode condition of the
* reference paper's section 3. Units are re-derived for 3.3 V (the paper's 2.0/0.5 um units are
* 1.8 V-class): PMOS 4u/1u, since sg13_hv_pmos is about four times weaker than the NMOS and 1 um
* keeps the halves out of short-channel roll-off; NMOS 2u/1u. Every unit is its own instance, so
* each draws its own mismatch.

* PMOS composite cell. d drain, g gate, s source (its S half's bulk), bd the D half's n-well:
* bd = s for a trapezoidal array (TTA), bd = a protected FBB well for an ICT.
.subckt derlo_pcell d g s bd
xd1 d g m bd sg13_hv_pmos w=4u l=1u
xd2 d g m bd sg13_hv_pmos w=4u l=1u
xs1 m g k s sg13_hv_pmos w=4u l=1u
xs2 k g s s sg13_hv_pmos w=4u l=1u
.ends derlo_pcell

* NMOS composite cell (TTA): bulks at s, which is vss everywhere it is used.
.subckt derlo_ncell d g s
xd1 d g m s sg13_hv_nmos w=2u l=1u
xd2 d g m s sg13_hv_nmos w=2u l=1u
xs1 m g k s sg13_hv_nmos w=2u l=1u
xs2 k g s s sg13_hv_nmos w=2u l=1u
.ends derlo_ncell

.subckt derlo_opamp inp inn out ib ph phb enb vdd vss

* --- power-down ---------------------------------------------------------------------------
* en = not enb, for the PMOS clamps. Minimum-ish inverter: it only drives clamp gates.
xien_p en enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xien_n en enb vss vss sg13_hv_nmos w=0.5u l=0.5u
* clamps, on while disabled; small: they only hold gates, no branch current flows then
xck1 ib   en  vdd vdd sg13_hv_pmos w=1u l=0.5u
xck2 da   en  vdd vdd sg13_hv_pmos w=1u l=0.5u
xck3 gp   en  vdd vdd sg13_hv_pmos w=1u l=0.5u
xck4 vbfp en  vdd vdd sg13_hv_pmos w=1u l=0.5u
xck5 vbn  enb vss vss sg13_hv_nmos w=1u l=0.5u
xck6 gn   enb vss vss sg13_hv_nmos w=1u l=0.5u
xck7 vbfn enb vss vss sg13_hv_nmos w=1u l=0.5u
xck8 ffn  enb vss vss sg13_hv_nmos w=1u l=0.5u
xck9 ffp  en  vdd vdd sg13_hv_pmos w=1u l=0.5u

* --- bias ---------------------------------------------------------------------------------
* ib: one PMOS TTA cell as diode, 2 uA from derlo_bias; every PMOS bias cell mirrors it 1:1.
xpib   ib   ib vdd vdd derlo_pcell
* NMOS reference: one PMOS cell feeds 2 uA into one NMOS TTA cell as diode (vbn).
xpbn   vbn  ib vdd vdd derlo_pcell
xnbn   vbn  vbn vss derlo_ncell

* --- input stage --------------------------------------------------------------------------
* tail: five PMOS cells, 10 uA: the pair's gm sets GBW = gm/Cc. The feedforward replica takes
* its I_r (about 1.65 uA at tt) from cs, so the pair carries about 4.2 uA a side.
xpt1 cs ib vdd vdd derlo_pcell
xpt2 cs ib vdd vdd derlo_pcell
xpt3 cs ib vdd vdd derlo_pcell
xpt4 cs ib vdd vdd derlo_pcell
xpt5 cs ib vdd vdd derlo_pcell
* input pair: four 4u/1u units a side, W/L 16 at 5 uA: near weak inversion, gm close to I/(n*Ut).
* n-well on cs (no body effect). inp drives side b (non-inverting), inn side a.
xm1a1 fa inn cs cs sg13_hv_pmos w=4u l=1u
xm1b1 fb inp cs cs sg13_hv_pmos w=4u l=1u
xm1b2 fb inp cs cs sg13_hv_pmos w=4u l=1u
xm1a2 fa inn cs cs sg13_hv_pmos w=4u l=1u
xm1a3 fa inn cs cs sg13_hv_pmos w=4u l=1u
xm1b3 fb inp cs cs sg13_hv_pmos w=4u l=1u
xm1b4 fb inp cs cs sg13_hv_pmos w=4u l=1u
xm1a4 fa inn cs cs sg13_hv_pmos w=4u l=1u

* folded NMOS self-cascode sinks: four cells a side, 8 uA: about 4.2 uA from the pair, the rest up
* each branch. The pair folds in at the middle node (fa, fb): each cell's D half is the cascode.
* Written out as halves so that the middle node is shared by the four cells of a side.
xsa_d1 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d2 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d3 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d4 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d5 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d6 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d7 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_d8 da vbn fa vss sg13_hv_nmos w=2u l=1u
xsa_s1 fa vbn ka1 vss sg13_hv_nmos w=2u l=1u
xsa_s2 ka1 vbn vss vss sg13_hv_nmos w=2u l=1u
xsa_s3 fa vbn ka2 vss sg13_hv_nmos w=2u l=1u
xsa_s4 ka2 vbn vss vss sg13_hv_nmos w=2u l=1u
xsa_s5 fa vbn ka3 vss sg13_hv_nmos w=2u l=1u
xsa_s6 ka3 vbn vss vss sg13_hv_nmos w=2u l=1u
xsa_s7 fa vbn ka4 vss sg13_hv_nmos w=2u l=1u
xsa_s8 ka4 vbn vss vss sg13_hv_nmos w=2u l=1u
xsb_d1 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d2 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d3 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d4 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d5 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d6 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d7 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_d8 gn vbn fb vss sg13_hv_nmos w=2u l=1u
xsb_s1 fb vbn kb1 vss sg13_hv_nmos w=2u l=1u
xsb_s2 kb1 vbn vss vss sg13_hv_nmos w=2u l=1u
xsb_s3 fb vbn kb2 vss sg13_hv_nmos w=2u l=1u
xsb_s4 kb2 vbn vss vss sg13_hv_nmos w=2u l=1u
xsb_s5 fb vbn kb3 vss sg13_hv_nmos w=2u l=1u
xsb_s6 kb3 vbn vss vss sg13_hv_nmos w=2u l=1u
xsb_s7 fb vbn kb4 vss sg13_hv_nmos w=2u l=1u
xsb_s8 kb4 vbn vss vss sg13_hv_nmos w=2u l=1u

* PMOS ICT mirror load, 3 uA a side: two cells' worth a side, written as halves so that the
* output side's middle node mb is one node (the Miller capacitor's PMOS end).
* Drain-side halves forward-body-biased: wla and wlb are their own n-wells.
xla_s1 ma da ja1 vdd sg13_hv_pmos w=4u l=1u
xla_s2 ja1 da vdd vdd sg13_hv_pmos w=4u l=1u
xla_s3 ma da ja2 vdd sg13_hv_pmos w=4u l=1u
xla_s4 ja2 da vdd vdd sg13_hv_pmos w=4u l=1u
xla_d1 da da ma wla sg13_hv_pmos w=4u l=1u
xla_d2 da da ma wla sg13_hv_pmos w=4u l=1u
xla_d3 da da ma wla sg13_hv_pmos w=4u l=1u
xla_d4 da da ma wla sg13_hv_pmos w=4u l=1u
xlb_s1 mb da jb1 vdd sg13_hv_pmos w=4u l=1u
xlb_s2 jb1 da vdd vdd sg13_hv_pmos w=4u l=1u
xlb_s3 mb da jb2 vdd sg13_hv_pmos w=4u l=1u
xlb_s4 jb2 da vdd vdd sg13_hv_pmos w=4u l=1u
xlb_d1 gp da mb wlb sg13_hv_pmos w=4u l=1u
xlb_d2 gp da mb wlb sg13_hv_pmos w=4u l=1u
xlb_d3 gp da mb wlb sg13_hv_pmos w=4u l=1u
xlb_d4 gp da mb wlb sg13_hv_pmos w=4u l=1u
* augmented-DTMOS protection, one a well: a diode-connected PMOS from the well to the array's
* gate; the well floats up to where the source-well junction's current equals this device's
* sub-threshold current. Narrow and long (0.4u/8u) to keep that current, and so the
* forward bias, small against the 3 uA branch.
xfa wla da da wla sg13_hv_pmos w=0.4u l=8u
xfb wlb da da wlb sg13_hv_pmos w=0.4u l=8u

* --- class AB stage -----------------------------------------------------------------------
* floating control pair in the output branch, between gp and gn; it carries the 3 uA branch.
xmfp gn vbfp gp vdd sg13_hv_pmos w=4u l=1u
xmfn gp vbfn gn vss sg13_hv_nmos w=2u l=1u
* PMOS stack: a replica of the output PMOS (one cell, TTA) and of mfp, fed 2 uA by one NMOS
* cell; vbfp = vdd - Vsg(output cell) - Vsg(mfp).
xrop  x1 x1 vdd vdd derlo_pcell
xrfp  vbfp vbfp x1 vdd sg13_hv_pmos w=4u l=1u
xnfp  vbfp vbn vss derlo_ncell
* NMOS stack: replica of the output NMOS (one cell) and of mfn, fed 2 uA by one PMOS cell.
xron  y1 y1 vss derlo_ncell
xrfn  vbfn vbfn y1 vss sg13_hv_nmos w=2u l=1u
xpfn  vbfn ib vdd vdd derlo_pcell
* output pair: four cells each, about 8 uA quiescent (four times the stack's 2 uA).
* PMOS: ICT, drain-side halves in their own forward-biased well wop.
* Written as halves, as the load is, so that each forward-biased source (mo1 to mo4) is a net of
* this cell: the fbb bench reaches it by name on the schematic and on the extracted netlist.
xop1_d1 out gp mo1 wop sg13_hv_pmos w=4u l=1u
xop1_d2 out gp mo1 wop sg13_hv_pmos w=4u l=1u
xop1_s1 mo1 gp ko1 vdd sg13_hv_pmos w=4u l=1u
xop1_s2 ko1 gp vdd vdd sg13_hv_pmos w=4u l=1u
xop2_d1 out gp mo2 wop sg13_hv_pmos w=4u l=1u
xop2_d2 out gp mo2 wop sg13_hv_pmos w=4u l=1u
xop2_s1 mo2 gp ko2 vdd sg13_hv_pmos w=4u l=1u
xop2_s2 ko2 gp vdd vdd sg13_hv_pmos w=4u l=1u
xop3_d1 out gp mo3 wop sg13_hv_pmos w=4u l=1u
xop3_d2 out gp mo3 wop sg13_hv_pmos w=4u l=1u
xop3_s1 mo3 gp ko3 vdd sg13_hv_pmos w=4u l=1u
xop3_s2 ko3 gp vdd vdd sg13_hv_pmos w=4u l=1u
xop4_d1 out gp mo4 wop sg13_hv_pmos w=4u l=1u
xop4_d2 out gp mo4 wop sg13_hv_pmos w=4u l=1u
xop4_s1 mo4 gp ko4 vdd sg13_hv_pmos w=4u l=1u
xop4_s2 ko4 gp vdd vdd sg13_hv_pmos w=4u l=1u
xfo  wop gp gp wop sg13_hv_pmos w=0.4u l=8u
xon1 out gn vss derlo_ncell
xon2 out gn vss derlo_ncell
xon3 out gn vss derlo_ncell
xon4 out gn vss derlo_ncell

* --- ramp feedforward ---------------------------------------------------------------------
* While tri_i ramps at S = VDD/(2RC), each Miller capacitor carries Cc*S, into fb and mb when it
* rises. The pair would have to supply both, 2*Cc*S, through an input error. Instead I_ff is
* sourced into fa while the triangle rises and into fb while it falls, so the switched difference
* between the branches is I_ff and its mean is common to both.
* Replica: VDD/2 across Rr, from cs (vg plus the pair's Vsg) to ffs (vss plus xffm's Vsg), so
* I_r = VDD/(2*Rr), taken from the pair's tail. Rr is eight of derlo_rc's R units (rhigh
* 1u x 84.45u), so I_r = VDD/(4*R), about 1.65 uA at tt, and I_ff = I_r/8 = 1.42*2*Cc*S at
* every corner: cap_cmim against cap_cmim, R unit against R unit. The osc bench shows a need of
* about 1.2 to 1.5 times 2*Cc*S over the corners, most at ss_hot_lowrc; the ratio centres eps on
* the extracted op-amp.
xffr1 cs fr1 vss rhigh w=1u l=84.45u
xffr2 fr1 fr2 vss rhigh w=1u l=84.45u
xffr3 fr2 fr3 vss rhigh w=1u l=84.45u
xffr4 fr3 fr4 vss rhigh w=1u l=84.45u
xffr5 fr4 fr5 vss rhigh w=1u l=84.45u
xffr6 fr5 fr6 vss rhigh w=1u l=84.45u
xffr7 fr6 fr7 vss rhigh w=1u l=84.45u
xffr8 fr7 ffs vss rhigh w=1u l=84.45u
* xffm: two pair units near the pair's own current density, so that their Vsg cancels the pair's
xffm1 ffn vss ffs ffs sg13_hv_pmos w=4u l=1u
xffm2 ffn vss ffs ffs sg13_hv_pmos w=4u l=1u
* mirror down by eight, NMOS 4:1 then PMOS 2:1, in self-cascode cells: with plain units the
* outputs' drain voltages raised the ratio by 40% and moved it 10% over the corners
xffd1 ffn ffn vss derlo_ncell
xffd2 ffn ffn vss derlo_ncell
xffd3 ffn ffn vss derlo_ncell
xffd4 ffn ffn vss derlo_ncell
xffn  ffp ffn vss derlo_ncell
xffp1 ffp ffp vdd vdd derlo_pcell
xffp2 ffp ffp vdd vdd derlo_pcell
xffo  fft ffp vdd vdd derlo_pcell
* steering switches: small, since fft sits near 1.3 V and the current is a few hundred nA
xffa  fa  ph  fft vdd sg13_hv_pmos w=1u l=0.5u
xffb  fb  phb fft vdd sg13_hv_pmos w=1u l=0.5u

* --- compensation: cascoded Miller -------------------------------------------------------
* 0.22 pF each (12u x 12u cap_cmim): the loop crosses near 13 MHz at typical with 73 deg of
* margin (loop bench, schematic); 0.6 pF gave 7 MHz and 95 deg, more margin than the loop needs.
xccn out fb cap_cmim w=12u l=12u
xccp out mb cap_cmim w=12u l=12u

.ends derlo_opamp

* Derlo oscillator top level
.subckt derlo_osc vdd vss ibias en clk tri
xbias ibias en enb ib_opa ib_cmp bias_ok vdd vss derlo_bias
xctl  en bias_ok cmp enb ph phb rst vdd vss derlo_ctl
* integrator: inp at the ladder's centre tap, inn the summing node, out the inner triangle
xopa  vg sum tri_i ib_opa ph phb enb vdd vss derlo_opamp
* comparator: the triangle on inp, the steered tap on inn (its low-swing side)
xcmp  tri_i ref cmp ib_cmp enb vdd vss derlo_comp
xlad  ph phb enb vg ref drv vdd vss derlo_ladder
xrc   drv sum tri_i tri rst vss derlo_rc
xbuf  ph enb clk vdd vss derlo_buf
.ends derlo_osc

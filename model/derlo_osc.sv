// Derlo oscillator, real-number model
`timescale 1ns/1ps

module derlo_osc (
  input  wire  en,
  output logic clk
);

  // supply and the integrator's R and C
  real vdd = 3.3;
  real r_ohm = 500.0e3;
  real c_f = 10.0e-12;

  // ladder taps as shares of VDD
  real tap_hi = 0.75;
  real tap_vg = 0.5;
  real tap_lo = 0.25;

  // drive switches and delay compensation
  real rsw_p_ohm = 100.0;
  real rsw_n_ohm = 100.0;
  real rz_ohm = 1.5e3;

  // comparator: static offset at each threshold (trip less tap, in the direction the
  // triangle crosses it) and the loop delay from that trip to drv at mid-swing
  real vos_cmp_hi_v = 0.0;
  real vos_cmp_lo_v = 0.0;
  real t_loop_hi_ns = 12.0;
  real t_loop_lo_ns = 12.0;

  // op-amp: offset at its input, DC gain, and the input error while slewing with the
  // feedforward on (either sign: the feedforward may overshoot); with eps_from_gbw = 1 the
  // error is S/wt less the feedforward's share instead
  real vos_op_v = 0.0;
  real gain_db = 100.0;
  real eps_v = 0.0;
  real eps_from_gbw = 0.0;
  real gbw_hz = 15.0e6;
  real ff_share = 0.9;

  // op-amp settling at the upper and the lower turn, as a further step of the triangle against
  // the new ramp
  real v_turn_hi_v = 0.0;
  real v_turn_lo_v = 0.0;

  // start: EN to the release of the integrator's reset
  real t_release_ns = 1500.0;

  // derived
  real v_hi, v_lo, v_sum, i_up, i_dn, s_up, s_dn, eps;
  real d_up, d_dn, t_up_ns, t_dn_ns, t_first_ns;
  real period_ns, duty, period_error_pct;

  // read key = value lines from +derlo_params=FILE
  task automatic read_params;
    reg [8*256-1:0] name;
    reg [8*64-1:0] key;
    reg [8*512-1:0] line;
    integer fd, n;
    real value;
    begin
      if ($value$plusargs("derlo_params=%s", name)) begin
        fd = $fopen(name, "r");
        if (fd == 0) begin
          $display("derlo_osc: cannot open %0s", name);
          $fatal(1);
        end
        while (!$feof(fd)) begin
          line = 0;
          n = $fgets(line, fd);
          key = 0;
          if (n > 0 && $sscanf(line, "%s = %f", key, value) == 2) begin
            case (key)
              "vdd":          vdd = value;
              "r_ohm":        r_ohm = value;
              "c_f":          c_f = value;
              "tap_hi":       tap_hi = value;
              "tap_vg":       tap_vg = value;
              "tap_lo":       tap_lo = value;
              "rsw_p_ohm":    rsw_p_ohm = value;
              "rsw_n_ohm":    rsw_n_ohm = value;
              "rz_ohm":       rz_ohm = value;
              "vos_cmp_hi_v": vos_cmp_hi_v = value;
              "vos_cmp_lo_v": vos_cmp_lo_v = value;
              "t_loop_hi_ns": t_loop_hi_ns = value;
              "t_loop_lo_ns": t_loop_lo_ns = value;
              "vos_op_v":     vos_op_v = value;
              "gain_db":      gain_db = value;
              "eps_v":        eps_v = value;
              "eps_from_gbw": eps_from_gbw = value;
              "v_turn_hi_v":  v_turn_hi_v = value;
              "v_turn_lo_v":  v_turn_lo_v = value;
              "gbw_hz":       gbw_hz = value;
              "ff_share":     ff_share = value;
              "t_release_ns": t_release_ns = value;
              default: begin
                $display("derlo_osc: unknown parameter %0s", key);
                $fatal(1);
              end
            endcase
          end
        end
        $fclose(fd);
      end
    end
  endtask

  // period and duty from the terms that move T
  task automatic compute_period;
    real gain, rc_s;
    begin
      gain = 10.0 ** (gain_db / 20.0);
      rc_s = r_ohm * c_f;

      // thresholds where the comparator trips
      v_hi = tap_hi * vdd + vos_cmp_hi_v;
      v_lo = tap_lo * vdd + vos_cmp_lo_v;

      // virtual ground: the centre tap, the op-amp's offset and the error that its finite gain
      // leaves at the triangle's mean
      v_sum = tap_vg * vdd + vos_op_v - ((v_hi + v_lo) / 2.0 - tap_vg * vdd) / gain;

      // ramp error: sum sits eps past vg against the ramp, which costs current on each half
      // and steps the triangle 2*eps back at each turn
      if (eps_from_gbw > 0.5)
        eps = (1.0 - ff_share) * (vdd / (2.0 * rc_s)) / (2.0 * 3.14159265358979 * gbw_hz);
      else
        eps = eps_v;

      // currents and slopes: drv low charges the triangle up, drv high down
      i_up = (v_sum - eps) / (r_ohm + rsw_n_ohm);
      i_dn = (vdd - v_sum - eps) / (r_ohm + rsw_p_ohm);
      s_up = i_up / c_f;
      s_dn = i_dn / c_f;

      // distance that the capacitor's own voltage travels in each half: the swing, the
      // overshoot during the last turn's loop delay, the 2*eps step and the op-amp's settling,
      // less Rz's head start
      d_up = (v_hi - v_lo) + s_dn * t_loop_lo_ns * 1.0e-9 + 2.0 * eps + v_turn_lo_v
             - (i_up + i_dn) * rz_ohm;
      d_dn = (v_hi - v_lo) + s_up * t_loop_hi_ns * 1.0e-9 + 2.0 * eps + v_turn_hi_v
             - (i_up + i_dn) * rz_ohm;

      // half periods from drive edge to drive edge; CLK is high while the triangle falls
      t_up_ns = 1.0e9 * d_up / s_up + t_loop_hi_ns;
      t_dn_ns = 1.0e9 * d_dn / s_dn + t_loop_lo_ns;
      period_ns = t_up_ns + t_dn_ns;
      duty = t_dn_ns / period_ns;
      period_error_pct = 100.0 * (period_ns * 1.0e-9 / (2.0 * rc_s) - 1.0);

      // first rise: from vg after the release, with Rz's head start, to the upper trip
      t_first_ns = t_release_ns + 1.0e9 * (v_hi - v_sum - i_up * rz_ohm) / s_up + t_loop_hi_ns;
    end
  endtask

  initial begin
    clk = 1'b0;
    read_params();
    compute_period();
  end

  // run while EN is high: first rise a quarter period after release, then every period
  always @(posedge en) begin : run
    clk = 1'b0;
    #(t_first_ns);
    forever begin
      clk = 1'b1;
      #(t_dn_ns);
      clk = 1'b0;
      #(t_up_ns);
    end
  end

  // stop at once on EN low: the buffer's NAND holds CLK low
  always @(negedge en) begin
    disable run;
    clk = 1'b0;
  end

endmodule

// Derlo oscillator, real-number model
`timescale 1ns/1ps

module derlo_osc (
  input  wire  en,
  output logic clk
);

  // supply and the integrator's R and C
  real vdd, r_ohm, c_f;

  // ladder taps as shares of VDD
  real tap_hi, tap_vg, tap_lo;

  // drive switches and delay compensation
  real rsw_p_ohm, rsw_n_ohm, rz_ohm;

  // comparator: static offset at each threshold (trip less tap, in the direction the
  // triangle crosses it) and the loop delay from that trip to drv at mid-swing
  real vos_cmp_hi_v, vos_cmp_lo_v, t_loop_hi_ns, t_loop_lo_ns;

  // op-amp: offset at its input, DC gain, and the input error while slewing with the
  // feedforward on (either sign: the feedforward may overshoot)
  real vos_op_v, gain_db, eps_v;

  // op-amp settling at the upper and the lower turn, as a further step of the triangle against
  // the new ramp
  real v_turn_hi_v, v_turn_lo_v;

  // start: EN to the release of the integrator's reset
  real t_release_ns;

  // derived
  real v_hi, v_lo, v_sum, i_up, i_dn, s_up, s_dn, eps;
  real d_up, d_dn, t_up_ns, t_dn_ns, t_first_ns;
  real period_ns, duty, period_error_pct, turn_share_pct;

  // parameter file as read
  string param_file;
  string param_names[$];
  real param_values[$];
  int param_lines[$];
  bit param_used[$];
  bit param_missing;

  // drop the line end for messages
  function automatic string trimmed(input string text);
    integer last;
    begin
      last = text.len() - 1;
      while (last >= 0 && (text[last] == "\n" || text[last] == 8'd13 || text[last] == " "))
        last = last - 1;
      return text.substr(0, last);
    end
  endfunction

  // read key = value lines from +derlo_params=FILE
  // Every line that is not blank or a # comment must be exactly one key and one number, so a
  // garbled file stops the run here instead of giving a plausible period.
  task automatic read_param_file;
    string line, name, rest;
    integer fd, count, number, i;
    real value;
    begin
      if (!$value$plusargs("derlo_params=%s", param_file))
        $fatal(1, "derlo_osc: no parameter file; give +derlo_params=FILE");
      fd = $fopen(param_file, "r");
      if (fd == 0)
        $fatal(1, "derlo_osc: cannot open %0s", param_file);
      number = 0;
      while ($fgets(line, fd) != 0) begin
        number = number + 1;
        name = "";
        rest = "";
        count = $sscanf(line, "%s = %f %s", name, value, rest);
        if (count <= 0 || name.substr(0, 0) == "#")
          continue;
        if (count != 2)
          $fatal(1, "derlo_osc: %0s line %0d is not 'key = number': %0s", param_file, number,
                 trimmed(line));
        for (i = 0; i < param_names.size(); i = i + 1)
          if (param_names[i] == name)
            $fatal(1, "derlo_osc: %0s line %0d gives %0s again (first on line %0d)", param_file,
                   number, name, param_lines[i]);
        param_names.push_back(name);
        param_values.push_back(value);
        param_lines.push_back(number);
        param_used.push_back(1'b0);
      end
      $fclose(fd);
    end
  endtask

  // take one key from the file, or report it missing
  function automatic real param(input string name);
    integer i;
    begin
      param = 0.0;
      for (i = 0; i < param_names.size(); i = i + 1)
        if (param_names[i] == name) begin
          param = param_values[i];
          param_used[i] = 1'b1;
          return param;
        end
      $display("derlo_osc: %0s has no key %0s", param_file, name);
      param_missing = 1'b1;
    end
  endfunction

  task automatic read_params;
    integer i;
    begin
      param_missing = 1'b0;
      read_param_file();

      vdd = param("vdd");
      r_ohm = param("r_ohm");
      c_f = param("c_f");
      tap_hi = param("tap_hi");
      tap_vg = param("tap_vg");
      tap_lo = param("tap_lo");
      rsw_p_ohm = param("rsw_p_ohm");
      rsw_n_ohm = param("rsw_n_ohm");
      rz_ohm = param("rz_ohm");
      vos_cmp_hi_v = param("vos_cmp_hi_v");
      vos_cmp_lo_v = param("vos_cmp_lo_v");
      t_loop_hi_ns = param("t_loop_hi_ns");
      t_loop_lo_ns = param("t_loop_lo_ns");
      vos_op_v = param("vos_op_v");
      gain_db = param("gain_db");
      eps_v = param("eps_v");
      v_turn_hi_v = param("v_turn_hi_v");
      v_turn_lo_v = param("v_turn_lo_v");
      t_release_ns = param("t_release_ns");
      if (param_missing)
        $fatal(1, "derlo_osc: %0s lacks the keys above", param_file);

      // refuse keys that the model does not take
      for (i = 0; i < param_names.size(); i = i + 1)
        if (!param_used[i])
          $fatal(1, "derlo_osc: %0s line %0d has unknown key %0s", param_file, param_lines[i],
                 param_names[i]);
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

      // share of the period that the op-amp's settling steps carry
      turn_share_pct = 100.0 * 1.0e9 * (v_turn_lo_v / s_up + v_turn_hi_v / s_dn) / period_ns;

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

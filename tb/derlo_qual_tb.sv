// Derlo clock qualifier testbench
`timescale 1ns/1ps

module derlo_qual_tb;

  logic en;
  logic rst_n;
  logic en_osc = 1'b0;
  wire osc_clk;
  wire clk_in;
  wire ready;
  wire clk_out;

  // The oscillator sees EN after the qualifier by en_lag_ns, as through the up-shifter and its own
  // control, so that a disable can find the qualifier's en low while clk_in is still high.
  real en_lag_ns = 0.0;
  always @(en) if (!$isunknown(en)) en_osc <= #(en_lag_ns) en;

  derlo_osc osc (.en(en_osc), .clk(osc_clk));

  // The level shifter is a transistor circuit with a bench of its own; a wire stands for it here.
  assign clk_in = osc_clk;

  derlo_qual dut (
    .clk_in(clk_in),
    .rst_n(rst_n),
    .en(en),
    .ready(ready),
    .clk_out(clk_out)
  );

  int checks = 0;
  int failures = 0;
  int source_cuts = 0;
  real period_ns;
  real high_ns;
  real runt_ns;
  realtime clk_in_rise = -1.0;
  realtime clk_in_fall = -1.0;
  realtime out_rise = -1.0;
  realtime out_fall = -1.0;
  realtime en_fall = -1.0;
  realtime rst_fall = -1.0;
  realtime ready_rise = -1.0;
  realtime ready_fall = -1.0;
  int rises = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("qual_tb: FAIL at %0.3f ns: %s (en %b rst_n %b clk_in %b ready %b clk_out %b)",
               $realtime, what, en, rst_n, clk_in, ready, clk_out);
    end
  endtask

  // Compare the outputs with clk_in. Once READY has fallen, clk_out may only finish a pulse that it
  // began while READY was high.
  task automatic sample(input string where);
    if (ready === 1'b1)
      check(clk_out === clk_in, {"clk_out equals clk_in while READY, ", where});
    else
      check(ready === 1'b0 && (clk_out === 1'b0 || (clk_in === 1'b1 && out_rise >= 0.0 &&
            out_rise <= ready_fall)), {"clk_out low while READY is low, ", where});
  endtask

  // count rises of clk_in while enabled and out of reset
  always @(negedge en or negedge rst_n) rises = 0;

  always @(posedge clk_in) if (rst_fall >= 0.0) begin
    clk_in_rise = $realtime;
    if (en === 1'b1 && rst_n === 1'b1) rises++;
    #0.001;
    if (rises == 1)
      check(ready === 1'b0, "READY low after the rise that starts the first period");
    if (rises == 2)
      check(ready === 1'b1, "READY high at the rise that ends the first period");
    sample("at a rise of clk_in");
  end

  always @(negedge clk_in) if (rst_fall >= 0.0) begin
    clk_in_fall = $realtime;
    #0.001;
    sample("at a fall of clk_in");
  end

  // sample in the middle of each phase of clk_in
  always @(clk_in) if (rst_fall >= 0.0)
    fork
      begin
        #(high_ns / 2.0);
        sample("mid-phase");
      end
    join_none

  // READY rises only at the end of the first full period
  always @(posedge ready) begin
    ready_rise = $realtime;
    #0.001;
    check(rises == 2 && clk_in_rise == ready_rise,
          "READY rises with the rise of clk_in that ends the first period");
  end

  // READY falls only on disable or reset
  always @(negedge ready) if (rst_fall >= 0.0) begin
    ready_fall = $realtime;
    #0.001;
    check(en_fall == ready_fall || rst_fall == ready_fall, "READY falls only on EN low or reset");
  end

  // clk_out rises only with clk_in, after a whole low time, and only with READY
  always @(posedge clk_out) if (rst_fall >= 0.0) begin
    out_rise = $realtime;
    #0.001;
    check(clk_in_rise == out_rise, "clk_out rises with clk_in");
    check(out_fall < 0.0 || out_rise - out_fall >= runt_ns, "no runt low pulse on clk_out");
    check(ready === 1'b1, "clk_out rises only with READY");
  end

  // clk_out falls with clk_in, or at once on reset, after a whole high time
  always @(negedge clk_out) if (rst_fall >= 0.0) begin
    out_fall = $realtime;
    #0.001;
    if (rst_fall == out_fall) begin
      check(rst_n === 1'b0, "clk_out cut only by reset");
    end else begin
      check(clk_in_fall == out_fall, "clk_out falls with clk_in");

      // A pulse that the oscillator itself ends early, when EN falls in a high phase, passes only
      // if clk_out carries it whole.
      if (out_fall - out_rise < runt_ns && clk_in_fall - clk_in_rise < runt_ns &&
          out_rise == clk_in_rise && out_fall == clk_in_fall && en_fall >= clk_in_rise) begin
        source_cuts++;
        check(1'b1, "short pulse cut by the oscillator, carried whole");
      end else begin
        check(out_fall - out_rise >= runt_ns, "no runt high pulse on clk_out");
      end
    end
  end

  // wait for READY, then run a few periods
  task automatic run_ready(input int periods, input string after);
    realtime start;
    start = $realtime;
    fork : wait_ready
      @(posedge ready);
      #(30000.0 + 2.0 * period_ns + en_lag_ns);
    join_any
    disable wait_ready;
    check(ready === 1'b1, {"READY within 30 us and one period after ", after});
    if (ready === 1'b1)
      $display("qual_tb: READY %0.1f ns after %0s", $realtime - start, after);
    repeat (periods) @(posedge clk_in);
  endtask

  task automatic disable_at(input real phase, input real low_ns);
    @(posedge clk_in);
    #(phase * period_ns);
    en = 1'b0;
    en_fall = $realtime;
    #0.001;
    check(ready === 1'b0, "READY low at once on EN low");
    sample("at EN low");
    #(en_lag_ns + 0.002);
    check(clk_out === 1'b0, "clk_out low once the oscillator stops");
    #(low_ns);
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low while disabled");
    en = 1'b1;
    #0.001;
    sample("at EN high");
    run_ready(2, "enable");
  endtask

  task automatic reset_at(input real phase);
    @(posedge clk_in);
    #(phase * period_ns);
    rst_n = 1'b0;
    rst_fall = $realtime;
    #0.001;
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low at once on reset");
    #(period_ns);
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low in reset");

    // release in a low phase, away from the edges
    @(negedge clk_in);
    #(period_ns / 4.0);
    rst_n = 1'b1;
    #0.001;
    sample("at reset release");
    run_ready(2, "reset release");
  endtask

  real phases[6] = '{0.02, 0.25, 0.48, 0.52, 0.75, 0.98};
  real lags[2] = '{0.0, 50.0};

  // Drive reset and EN from unknown at 1 ns. The reset test also holds them low from time zero.
  initial begin
    #1;
    en = 1'b0;
    rst_n = 1'b0;
    rst_fall = $realtime;
    period_ns = osc.period_ns;
    high_ns = period_ns / 2.0;
    runt_ns = high_ns / 2.0;
    $display("qual_tb: model period %0.1f ns, runt limit %0.1f ns", period_ns, runt_ns);

    // reset, then enable
    #1000;
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low in reset");
    rst_n = 1'b1;
    #1000;
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low while disabled");
    en = 1'b1;
    $display("qual_tb: first enable");
    run_ready(3, "enable");

    // disable at several phases of clk_in, for 2 us and for 100 ns
    foreach (lags[i]) begin
      en_lag_ns = lags[i];
      foreach (phases[j]) begin
        $display("qual_tb: EN low at %0.2f of the period, oscillator lag %0.0f ns", phases[j],
                 en_lag_ns);
        disable_at(phases[j], 2000.0);
        disable_at(phases[j], 100.0);
      end
    end
    en_lag_ns = 0.0;

    // reset in a high and in a low phase
    foreach (phases[j]) begin
      $display("qual_tb: reset at %0.2f of the period", phases[j]);
      reset_at(phases[j]);
    end

    // disable for good
    @(negedge clk_in);
    en = 1'b0;
    en_fall = $realtime;
    #(period_ns);
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low after the last disable");

    $display("qual_tb: %0d short pulses cut by the oscillator at EN low, each carried whole",
             source_cuts);
    $display("qual_tb: result: %0d failures in %0d checks", failures, checks);
    $finish(0);
  end

  // stop a run that hangs
  initial begin
    #20ms;
    $display("qual_tb: time-out at %0.0f ns", $realtime);
    $fatal(1);
  end

endmodule

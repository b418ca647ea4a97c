// Derlo model period meter
`timescale 1ns/1ps

module derlo_osc_meter;

  logic en = 1'b0;
  wire clk;
  realtime t_en, t_rise[0:4], t_fall[0:4];
  real period_ns, high_ns;
  integer i;

  derlo_osc dut (.en(en), .clk(clk));

  // enable at 1 us and time five rises and falls
  initial begin
    #1000;
    en = 1'b1;
    t_en = $realtime;
    for (i = 0; i < 5; i = i + 1) begin
      @(posedge clk) t_rise[i] = $realtime;
      @(negedge clk) t_fall[i] = $realtime;
    end

    // report the settled periods, from the second rise on, as the transistor bench does
    period_ns = (t_rise[4] - t_rise[1]) / 3.0;
    high_ns = 0.0;
    for (i = 1; i < 4; i = i + 1)
      high_ns = high_ns + (t_fall[i] - t_rise[i]) / 3.0;
    $display("model_period_us = %.6f", period_ns / 1000.0);
    $display("model_period_error_pct = %.4f",
             100.0 * (period_ns * 1.0e-9 / (2.0 * dut.r_ohm * dut.c_f) - 1.0));
    $display("model_duty_pct = %.4f", 100.0 * high_ns / period_ns);
    $display("model_first_period_us = %.4f", (t_rise[1] - t_en) / 1000.0);
    $display("model_turn_share_pct = %.4f", dut.turn_share_pct);

    // check that EN low stops CLK low
    en = 1'b0;
    #1;
    if (clk !== 1'b0) begin
      $display("derlo_osc_meter: CLK not low after EN fell");
      $fatal(1);
    end
    $finish;
  end

  // stop a model that never toggles
  initial begin
    #1.0e6;
    $display("derlo_osc_meter: no five periods within 1 ms");
    $fatal(1);
  end

endmodule

// Derlo clock qualifier reset test
`timescale 1ns/1ps

module derlo_qual_reset_tb;

  // Hold rst_n and EN low and clk_in still from time zero, or leave them unknown until reset is
  // asserted at 1 ns. Declaration values raise no event at time zero, as at power-up.
  parameter bit RESET_AT_ZERO = 1'b0;

  logic rst_n = RESET_AT_ZERO ? 1'b0 : 1'bx;
  logic en = RESET_AT_ZERO ? 1'b0 : 1'bx;
  logic clk_drive = RESET_AT_ZERO ? 1'b0 : 1'bx;
  logic use_model = 1'b0;
  wire osc_clk;
  wire clk_in;
  wire ready;
  wire clk_out;

  derlo_osc osc (.en(en === 1'b1 && use_model), .clk(osc_clk));

  // A wire stands for the level shifter, as in the main testbench. Before the model takes over,
  // the bench drives clk_in itself, unknown levels included.
  assign clk_in = use_model ? osc_clk : clk_drive;

  derlo_qual dut (
    .clk_in(clk_in),
    .rst_n(rst_n),
    .en(en),
    .ready(ready),
    .clk_out(clk_out)
  );

  int unknowns = 0;
  int samples = 0;
  bit watching = RESET_AT_ZERO;
  bit saw_ready = 1'b0;

  task automatic check_known;
    if ($isunknown(ready) || $isunknown(clk_out)) begin
      unknowns++;
      $display("qual_reset_tb: unknown output at %0.3f ns (ready %b clk_out %b)", $realtime, ready,
               clk_out);
    end
  endtask

  // count unknown outputs at every change and every 100 ns
  always @(ready or clk_out)
    if (watching) check_known();

  always begin
    #100;
    if (watching) begin
      samples++;
      check_known();
    end
  end

  always @(posedge ready) if (watching) saw_ready = 1'b1;

  initial begin
    if (RESET_AT_ZERO) begin
      // check the outputs just after time zero
      $display("qual_reset_tb: reset held from time zero, en low and clk_in still");
      #1;
      check_known();
      #1;
    end else begin
      // assert reset with every other input unknown
      #1;
      rst_n = 1'b0;
      #1;
      watching = 1'b1;
      $display("qual_reset_tb: reset asserted, en and clk_in unknown");
    end
    #200;

    if (RESET_AT_ZERO) begin
      // keep EN low and clk_in still through reset
      #1000;
    end else begin
      // move the inputs through known and unknown levels in reset
      clk_drive = 1'b1;
      #200;
      clk_drive = 1'bx;
      en = 1'b1;
      #200;
      clk_drive = 1'b0;
      #200;
      clk_drive = 1'b1;
      en = 1'bx;
      #200;
      clk_drive = 1'b0;
      en = 1'b0;
      #200;
    end

    // hand clk_in to the model, then release reset
    use_model = 1'b1;
    #500;
    rst_n = 1'b1;
    $display("qual_reset_tb: reset released");
    #1000;

    // enable twice
    repeat (2) begin
      en = 1'b1;
      $display("qual_reset_tb: enable");
      fork : wait_ready
        @(posedge ready);
        #(30000.0 + 2.0 * osc.period_ns);
      join_any
      disable wait_ready;
      repeat (3) @(posedge clk_in);
      en = 1'b0;
      #2000;
    end

    if (!saw_ready) begin
      $display("qual_reset_tb: READY never rose, so the run shows nothing");
      $fatal(1);
    end
    $display("qual_reset_tb: result: %0d unknown outputs in %0d samples and every change",
             unknowns, samples);
    $finish(0);
  end

  // stop a run that hangs
  initial begin
    #5ms;
    $display("qual_reset_tb: time-out at %0.0f ns", $realtime);
    $fatal(1);
  end

endmodule

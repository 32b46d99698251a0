// Calibration controller reset test
`timescale 1ns / 1fs

// Icarus binds the model's string parameter to a literal only, so the file is a macro.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif

module calibration_reset_tb;

  localparam real REFERENCE_NS = 1.0e9 / 32768.0;
  localparam real WINDOW_NS = 4.0 * REFERENCE_NS;
  localparam real TIME_LIMIT_NS = 10.0e6;

  logic       rst_n, en, ref_clk, clk, locked;
  logic [3:0] trim;
  real        temperature_c;

  boot_osc_model #(.PARAMETERS(`MODEL_PARAMETERS)) oscillator (
      .en(en), .pd(1'b0), .trim(trim), .temperature_c(temperature_c), .clk(clk));

  calibration dut (
      .clk(clk), .rst_n(rst_n), .en(en), .ref_clk(ref_clk), .trim(trim), .locked(locked));

  // Bound the run in simulated time
  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "calibration_reset_tb: no result within %0.1f ms of simulated time", TIME_LIMIT_NS * 1.0e-6);
  end

  // Reference clock, unknown for its first 3 us
  initial begin
    ref_clk = 1'bx;
    #3000;
    ref_clk = 1'b0;
    forever #(REFERENCE_NS / 2.0) ref_clk = !ref_clk;
  end

  // Output samples
  // Each output bit found unknown at any sample after reset counts once.
  int       samples, reported;
  bit [4:0] unknown;
  bit       watching;

  task automatic sample(input string where);
    string names[5] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "locked"};
    logic [4:0] outputs;
    outputs = {locked, trim};
    samples++;
    for (int index = 0; index < 5; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index] || reported < 20)
          $display("  unknown %s = %b %s, at %0.3f us", names[index], outputs[index], where, $realtime * 1.0e-3);
        if (!unknown[index]) reported++;
        unknown[index] = 1'b1;
      end
    end
  endtask

  always @(negedge clk) if (watching) sample("at a falling clk edge");
  always @(trim or locked) if (watching) sample("at an output change");

  // Sample every 100 ns over a span with clk stopped
  task automatic sample_stopped(input realtime span_ns, input string where);
    repeat (int'(span_ns / 100.0)) begin
      #100;
      sample(where);
    end
  endtask

  initial begin
    temperature_c = 27.0;
    samples = 0;
    reported = 0;
    unknown = '0;
    watching = 1'b0;

    // Assert reset with every input unknown and clk stopped
    #5;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    sample("right after reset is asserted, clk stopped");
    $display("reset: asserted with clk stopped, trim %b, locked %b", trim, locked);
    en = 1'b0;
    sample_stopped(10.0e3, "in reset, clk stopped");

    // Release with clk stopped
    rst_n = 1'b1;
    #1;
    sample("right after release, clk stopped");
    $display("reset: released with clk stopped, trim %b, locked %b", trim, locked);
    sample_stopped(10.0e3, "after release, clk stopped");

    // Enable, and watch the first windows through lock
    en = 1'b1;
    $display("reset: enabled");
    fork
      wait (locked === 1'b1);
      #(16.0 * WINDOW_NS);
    join_any
    disable fork;
    $display("reset: locked %b, trim %b, at %0.1f us", locked, trim, $realtime * 1.0e-3);
    #(WINDOW_NS);

    // Assert reset again with clk running, then release it
    rst_n = 1'b0;
    #1;
    sample("right after reset is asserted, clk running");
    $display("reset: asserted with clk running, trim %b, locked %b", trim, locked);
    #1000;
    rst_n = 1'b1;
    #(2.0 * WINDOW_NS);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset done");
    $finish;
  end

endmodule

// Real-number model at one trim code
`timescale 1ns / 1fs

// Icarus passes no string parameter down from a parent, so the file comes in as a macro (-D)
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model_parameters.txt"
`endif

module model_tb;

  parameter int CODE = 8;
  parameter real TEMPERATURE_C = 27.0;
  parameter int FIRST_EDGE = 6;
  parameter int LAST_EDGE = 11;
  parameter real STOP_NS = 300.0;
  parameter real WAKE_NS = 0.0;
  parameter bit  POWER_DOWN = 1'b0;

  logic       en = 1'b0;
  logic       pd = POWER_DOWN;
  logic [3:0] trim = CODE;
  logic       clk;

  boot_osc_model #(.PARAMETERS(`PARAMETER_FILE), .WAKE_NS(WAKE_NS)) dut (
      .en(en),
      .pd(pd),
      .trim(trim),
      .temperature_c(TEMPERATURE_C),
      .clk(clk)
  );

  // Enable at 5 ns, as the oscillator bench does, or hold en high and release pd at 5 ns
  initial begin
    if (POWER_DOWN) begin
      en = 1'b1;
      #5 pd = 1'b0;
    end else begin
      #5 en = 1'b1;
    end
  end

  // Time the rising edges and print the period between two of them
  int  edges = 0;
  real first_ns;

  always @(posedge clk) begin
    edges++;
    $display("rise %0d at %.6f ns", edges, $realtime);
    if (edges == 1) $display("first_edge_ns = %.6f", $realtime - 5.0);
    if (edges == FIRST_EDGE) first_ns = $realtime;
    if (edges == LAST_EDGE) begin
      $display("period_ns = %.9f", ($realtime - first_ns) / (LAST_EDGE - FIRST_EDGE));
      $finish;
    end
  end

  // Stop a clock that runs too slow or not at all
  initial begin
    #(STOP_NS);
    $fatal(1, "model_tb: %0d rising edges by %.1f ns, fewer than %0d", edges, STOP_NS, LAST_EDGE);
  end

endmodule

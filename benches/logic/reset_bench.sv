`timescale 1ps/1fs

module reset_bench;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              start = 1'b0;
  logic              osc_clk = 1'b0;
  logic              div_clk = 1'b0;
  wire               cal, busy, valid;
  wire [13:0]        n_osc;
  wire signed [14:0] delta;
  integer            unknown_outputs = 0;
  integer            samples = 0;

  freq_counter counter (
    .clk(clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .div_clk(div_clk),
    .cal(cal), .busy(busy), .valid(valid), .n_osc(n_osc), .delta(delta)
  );

  task automatic sample(input string phase);
    integer unknown;
    unknown = $isunknown(cal) + $isunknown(busy) + $isunknown(valid) + $isunknown(n_osc)
              + $isunknown(delta);
    samples = samples + 1;
    if (unknown != 0)
      $display("%s: cal %b busy %b valid %b n_osc %b delta %b", phase, cal, busy, valid, n_osc, delta);
    unknown_outputs = unknown_outputs + unknown;
  endtask

  initial begin
    // Reset with every clock idle
    #(50000.0) rst_n = 1'b0;
    #(50000.0) sample("in reset, clocks idle");

    // Released, clocks still idle
    rst_n = 1'b1;
    #(50000.0) sample("out of reset, clocks idle");

    // Start held in reset, then released with sw_clk running and the ring clocks idle
    start = 1'b1;
    rst_n = 1'b0;
    #(50000.0) sample("in reset, start held");
    fork
      forever #(100000.0) clk = ~clk;
    join_none
    repeat (4) @(negedge clk) sample("in reset, start held, sw_clk running");
    rst_n = 1'b1;
    repeat (150) @(negedge clk) sample("start held, ring clocks idle");

    // Reset in the middle of a measurement
    repeat (10) @(negedge clk);
    #(30000.0) rst_n = 1'b0;
    #(10000.0) sample("reset during a measurement");
    @(negedge clk) rst_n = 1'b1;
    start = 1'b0;
    repeat (4) @(negedge clk) sample("idle after reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

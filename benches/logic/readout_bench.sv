// One production count of the macro model, printed as the tester reads the counter.
`timescale 1ps/1fs

module readout_bench #(
  parameter real F_OSC_HZ = 210.0e6,
  parameter real F_EXT_HZ = 420.0e6
);

  logic              sw_clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  wire               cal, busy, valid, osc_clk, div_clk, rnd;
  wire [13:0]        n_osc;
  wire signed [14:0] delta;

  always #100000 sw_clk = ~sw_clk;

  shil_trng_model #(.F_OSC_HZ(F_OSC_HZ), .F_EXT_HZ(F_EXT_HZ)) macro (
    .en(1'b1), .sw_clk(sw_clk), .cal(cal),
    .trim0(1'b0), .trim1(1'b0), .trim2(1'b0), .trim3(1'b0),
    .rnd(rnd), .osc_clk(osc_clk), .div_clk(div_clk)
  );

  freq_counter counter (
    .clk(sw_clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .div_clk(div_clk),
    .cal(cal), .busy(busy), .valid(valid), .n_osc(n_osc), .delta(delta)
  );

  initial begin
    #500000 rst_n = 1'b1;
    @(negedge sw_clk) start = 1'b1;
    @(negedge sw_clk) start = 1'b0;
    fork
      @(posedge valid);
      #100000000;
    join_any
    if (valid !== 1'b1)
      $display("no count within 100 us");
    else begin
      $display("n_osc = %0d", n_osc);
      $display("delta = %0d", delta);
    end
    $finish;
  end

endmodule

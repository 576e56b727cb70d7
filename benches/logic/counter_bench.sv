`timescale 1ps/1fs

module counter_bench;

  localparam integer PAIRS = 14;
  localparam real    SWITCH_HALF_PS = 100000.0;
  localparam real    TIMEOUT_PS = 100.0e6;

  // FREQUENCY PAIRS
  // x = (f_osc - f_ext/2) / f_osc
  function automatic real osc_hz(input integer pair);
    case (pair)
      0, 1, 2: osc_hz = 110.0e6;
      3:       osc_hz = 210.0e6;
      4:       osc_hz = 287.3e6;
      5, 6, 7, 8: osc_hz = 400.0e6;
      9, 10, 11: osc_hz = 650.0e6;
      12:      osc_hz = 1250.0e6;
      default: osc_hz = 1279.0e6;
    endcase
  endfunction

  function automatic real ext_hz(input integer pair);
    case (pair)
      0:  ext_hz = 253.0e6;     // x = -15 %
      1:  ext_hz = 187.0e6;     // x = +15 %
      2:  ext_hz = 220.0e6;     // x = 0
      3:  ext_hz = 420.0e6;     // x = 0
      4:  ext_hz = 561.9e6;     // x = +2.2 %, counts not whole
      5:  ext_hz = 800.0e6;     // x = 0, whole counts of 5120
      6:  ext_hz = 784.375e6;   // f_osc - f_ext/2 = 100 x 78.125 kHz
      7:  ext_hz = 920.0e6;     // x = -15 %
      8:  ext_hz = 680.0e6;     // x = +15 %
      9:  ext_hz = 1495.0e6;    // x = -15 %
      10: ext_hz = 1105.0e6;    // x = +15 %
      11: ext_hz = 1300.0e6;    // x = 0
      12: ext_hz = 2500.0e6;    // x = 0, 16000 counts
      default: ext_hz = 2532.42e6;  // x = +1 %, n_osc 16371 of 16383
    endcase
  endfunction

  // CLOCK AND RESET
  logic   sw_clk = 1'b0;
  logic   rst_n = 1'b1;
  integer failures = 0;
  integer finished = 0;

  always #(SWITCH_HALF_PS) sw_clk = ~sw_clk;

  initial begin
    #(50000.0) rst_n = 1'b0;
    #(500000.0) rst_n = 1'b1;
  end

  // SWEEP
  for (genvar pair = 0; pair < PAIRS; pair++) begin : sweep
    integer pair_failures;
    logic   done;

    counter_case #(.F_OSC_HZ(osc_hz(pair)), .F_EXT_HZ(ext_hz(pair))) run (
      .sw_clk(sw_clk), .rst_n(rst_n), .failures(pair_failures), .done(done)
    );

    initial begin
      wait (done === 1'b1);
      failures = failures + pair_failures;
      finished = finished + 1;
    end
  end

  initial begin
    fork
      wait (finished == PAIRS);
      #(TIMEOUT_PS);
    join_any
    if (finished != PAIRS) begin
      $display("FAIL %0d of %0d pairs unfinished", PAIRS - finished, PAIRS);
      failures = failures + PAIRS - finished;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

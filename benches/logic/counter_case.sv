`timescale 1ps/1fs

module counter_case #(
  parameter real F_OSC_HZ = 400.0e6,
  parameter real F_EXT_HZ = 800.0e6
) (
  input  logic   sw_clk,
  input  logic   rst_n,
  output integer failures,
  output logic   done
);

  localparam real    SWITCH_PERIOD_PS = 200000.0;
  localparam real    SWITCH_HZ = 5.0e6;
  localparam integer GATE_PERIODS = 64;
  localparam integer TIMEOUT_PERIODS = 100;

  // IDEAL COUNTS
  // Each count loses at most one ring cycle at each end of the gate to its synchroniser, so n_osc and
  // n_div = n_osc - delta must each lie in [ideal - 2, ideal], and two reads of one pair within 2.
  localparam integer IDEAL_OSC = $rtoi(F_OSC_HZ * GATE_PERIODS / SWITCH_HZ);
  localparam integer IDEAL_DIV = $rtoi(F_EXT_HZ * GATE_PERIODS / (2.0 * SWITCH_HZ));
  localparam integer LOSS = 2;

  // MACRO AND COUNTER
  logic               start;
  wire                cal, busy, valid;
  wire                osc_clk, div_clk, rnd;
  wire [13:0]         n_osc;
  wire signed [14:0]  delta;

  shil_trng_model #(.F_OSC_HZ(F_OSC_HZ), .F_EXT_HZ(F_EXT_HZ)) macro (
    .en(1'b1), .sw_clk(sw_clk), .cal(cal),
    .trim0(1'b0), .trim1(1'b0), .trim2(1'b0), .trim3(1'b0),
    .rnd(rnd), .osc_clk(osc_clk), .div_clk(div_clk)
  );

  freq_counter counter (
    .clk(sw_clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .div_clk(div_clk),
    .cal(cal), .busy(busy), .valid(valid), .n_osc(n_osc), .delta(delta)
  );

  // EVENT LOG
  realtime cal_rise, cal_fall, gate_rise, gate_fall, valid_rise;
  integer  valid_rises;
  integer  osc_after_gate, div_after_gate;  // ring edges from the gate falling to cal falling

  always @(posedge cal) cal_rise = $realtime;
  always @(negedge cal) cal_fall = $realtime;
  always @(posedge counter.gate) gate_rise = $realtime;
  always @(negedge counter.gate) begin
    gate_fall = $realtime;
    osc_after_gate = 0;
    div_after_gate = 0;
  end
  always @(posedge osc_clk) osc_after_gate = osc_after_gate + 1;
  always @(posedge div_clk) div_after_gate = div_after_gate + 1;
  always @(posedge valid) begin
    valid_rise = $realtime;
    valid_rises = valid_rises + 1;
  end

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL f_osc %0.4f MHz f_ext %0.4f MHz: %s", F_OSC_HZ / 1e6, F_EXT_HZ / 1e6, message);
  endtask

  // ONE MEASUREMENT
  // Called on a falling edge of sw_clk. It returns on the falling edge after busy falls, so a call
  // that follows at once starts the next measurement on the next rising edge.
  task automatic measure(input integer run, output integer osc_read, output integer delta_read);
    integer periods;
    osc_read = -1;
    delta_read = 0;
    valid_rises = 0;
    cal_rise = -1.0;
    cal_fall = -1.0;
    gate_rise = -1.0;
    gate_fall = -1.0;
    valid_rise = -1.0;

    start = 1'b1;
    @(negedge sw_clk);
    start = 1'b0;
    periods = 1;
    while (busy !== 1'b0 && periods < TIMEOUT_PERIODS) begin
      @(negedge sw_clk);
      periods = periods + 1;
    end
    if (busy !== 1'b0) begin
      fail($sformatf("run %0d: busy still high after %0d switch periods", run, periods));
      return;
    end

    // Sequence
    if (cal_rise < 0.0 || gate_rise < 0.0 || gate_fall < 0.0 || cal_fall < 0.0)
      fail($sformatf("run %0d: cal or the gate did not both rise and fall", run));
    else begin
      if (gate_rise - cal_rise < 2.0 * SWITCH_PERIOD_PS)
        fail($sformatf("run %0d: gate %0.1f ns after cal, under two switch periods", run,
                       (gate_rise - cal_rise) / 1e3));
      if (gate_fall - gate_rise != GATE_PERIODS * SWITCH_PERIOD_PS)
        fail($sformatf("run %0d: gate %0.1f ns wide, not %0d switch periods", run,
                       (gate_fall - gate_rise) / 1e3, GATE_PERIODS));
      if (cal_fall < gate_fall || osc_after_gate < 3 || div_after_gate < 3)
        fail($sformatf("run %0d: cal fell %0d osc_clk and %0d div_clk edges after the gate, under 3",
                       run, osc_after_gate, div_after_gate));
      if (valid_rise < 0.0 || cal_fall < valid_rise)
        fail($sformatf("run %0d: cal fell before the counts were captured", run));
    end

    // Result
    if (valid_rises != 1)
      fail($sformatf("run %0d: valid rose %0d times", run, valid_rises));
    if (valid !== 1'b1 || $isunknown(n_osc) || $isunknown(delta)) begin
      fail($sformatf("run %0d: valid %b, n_osc %b, delta %b after busy fell", run, valid, n_osc, delta));
      return;
    end
    osc_read = n_osc;
    delta_read = delta;
    $display("f_osc %9.4f MHz f_ext %9.4f MHz run %0d: n_osc %5d (ideal %5d), delta %6d (ideal %6d)",
             F_OSC_HZ / 1e6, F_EXT_HZ / 1e6, run, osc_read, IDEAL_OSC, delta_read, IDEAL_OSC - IDEAL_DIV);
    if (osc_read < IDEAL_OSC - LOSS || osc_read > IDEAL_OSC)
      fail($sformatf("run %0d: n_osc %0d outside %0d to %0d", run, osc_read, IDEAL_OSC - LOSS, IDEAL_OSC));
    if (osc_read - delta_read < IDEAL_DIV - LOSS || osc_read - delta_read > IDEAL_DIV)
      fail($sformatf("run %0d: n_div %0d outside %0d to %0d", run, osc_read - delta_read,
                     IDEAL_DIV - LOSS, IDEAL_DIV));
  endtask

  // TWO MEASUREMENTS BACK TO BACK
  integer first_osc, first_delta, second_osc, second_delta;

  initial begin
    failures = 0;
    done = 1'b0;
    start = 1'b0;
    valid_rises = 0;
    osc_after_gate = 0;
    div_after_gate = 0;
    @(posedge rst_n);
    repeat (3) @(negedge sw_clk);

    measure(1, first_osc, first_delta);
    measure(2, second_osc, second_delta);
    if (first_osc >= 0 && second_osc >= 0) begin
      if (second_osc - first_osc > LOSS || first_osc - second_osc > LOSS
          || second_delta - first_delta > LOSS || first_delta - second_delta > LOSS)
        fail($sformatf("second read n_osc %0d delta %0d against first %0d %0d", second_osc,
                       second_delta, first_osc, first_delta));
    end

    // A late or repeated valid shows up here
    valid_rises = 0;
    repeat (8) @(negedge sw_clk);
    if (valid_rises != 0 || valid !== 1'b1 || busy !== 1'b0 || cal !== 1'b0)
      fail($sformatf("after the second run: valid rose %0d more times, valid %b busy %b cal %b",
                     valid_rises, valid, busy, cal));
    done = 1'b1;
  end

endmodule

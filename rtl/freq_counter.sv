// Production counter of ring5 and the divided ring3 over a gate of switch periods.
module freq_counter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               osc_clk,
  input  logic               div_clk,
  output logic               cal,
  output logic               busy,
  output logic               valid,
  output logic [13:0]        n_osc,
  output logic signed [14:0] delta
);

  localparam int SETTLE_PERIODS = 2;
  localparam int GATE_PERIODS = 64;
  localparam int DRAIN_PERIODS = 2;

  typedef enum logic [1:0] {IDLE, SETTLE, GATE, DRAIN} state_t;

  state_t      state;
  logic [5:0]  timer;
  logic        gate;
  logic [13:0] osc_count;
  logic [13:0] div_count;

  // RING DOMAINS
  freq_counter_ring osc_ring (.clk(osc_clk), .rst_n(rst_n), .gate(gate), .count(osc_count));
  freq_counter_ring div_ring (.clk(div_clk), .rst_n(rst_n), .gate(gate), .count(div_count));

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      gate  <= 1'b0;
      cal   <= 1'b0;
      busy  <= 1'b0;
      valid <= 1'b0;
      n_osc <= '0;
      delta <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state <= SETTLE;
            timer <= 6'(SETTLE_PERIODS - 1);
            cal   <= 1'b1;
            busy  <= 1'b1;
            valid <= 1'b0;
          end

        SETTLE:
          if (timer == '0) begin
            state <= GATE;
            timer <= 6'(GATE_PERIODS - 1);
            gate  <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end

        GATE:
          if (timer == '0) begin
            state <= DRAIN;
            timer <= 6'(DRAIN_PERIODS - 1);
            gate  <= 1'b0;
          end else begin
            timer <= timer - 1'b1;
          end

        // The ring counters stop within three ring cycles of the gate falling (under 60 ns for rings
        // above 50 MHz) and then hold, so two switch periods later they are read without a
        // synchroniser. cal is dropped only now because the ring clocks stop with it.
        DRAIN:
          if (timer == '0) begin
            state <= IDLE;
            cal   <= 1'b0;
            busy  <= 1'b0;
            valid <= 1'b1;
            n_osc <= osc_count;
            delta <= {1'b0, osc_count} - {1'b0, div_count};
          end else begin
            timer <= timer - 1'b1;
          end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule


// Gated counter in the clock domain of one ring.
module freq_counter_ring (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        gate,
  output logic [13:0] count
);

  logic [1:0] sync;        // sync[1] is the synchronised gate
  logic       clear;       // first cycle of the synchronised gate
  logic [3:0] low, low_next;
  logic [4:0] middle, middle_next;
  logic [4:0] top;
  logic       middle_step;  // middle counts at the next edge
  logic       top_step;     // top counts at the next edge

  // The carries into the middle and top segments are registered one edge ahead, so no path spans more
  // than five bits at the 1.6 ns ring clock of the slow corner.
  assign low_next    = clear ? '0 : sync[1] ? low + 1'b1 : low;
  assign middle_next = clear ? '0 : middle_step ? middle + 1'b1 : middle;
  assign count = {top, middle, low};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync        <= '0;
      clear       <= 1'b0;
      low         <= '0;
      middle      <= '0;
      top         <= '0;
      middle_step <= 1'b0;
      top_step    <= 1'b0;
    end else begin
      sync        <= {sync[0], gate};
      clear       <= sync[0] && !sync[1];
      low         <= low_next;
      middle      <= middle_next;
      middle_step <= sync[0] && low_next == 4'hF;
      top_step    <= sync[0] && low_next == 4'hF && middle_next == 5'h1F;
      if (clear)
        top <= '0;
      else if (top_step)
        top <= top + 1'b1;
    end
  end

endmodule

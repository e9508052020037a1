// Conversion control of the Masvif macro: wake, discard two periods, count clocks over 64, sleep.
// A request is served once the macro has been asleep for REST clocks: the hold returns vint to
// 0.5 V through the ladder, whose tap capacitors take part of vint's charge and give it back to
// vref with a time constant of about 2 us (rtl/README.md, doc/datasheet.md).
module control (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        pulse,
  output logic        pd,
  output logic        done,
  output logic [12:0] count,
  output logic        overflow,
  output logic        timeout
);

  localparam int DISCARDED = 2;
  localparam int PERIODS = 64;
  localparam int SILENCE = 256;
  localparam int REST = 1024;        // clocks asleep before a release: 20.5 us, 7.6 time constants at slow

  typedef enum logic [1:0] {IDLE, DISCARD, COUNT} state_t;

  logic       synced_n;
  logic       seen;
  state_t     state;
  logic       start_last;
  logic [5:0] periods;      // pulses seen in this state
  logic [7:0] silence;      // clocks since the last pulse seen
  logic [9:0] rest;         // clocks still to sleep before a release
  logic       waiting;      // a request held until rest runs out

  reset_sync synchroniser (.clk, .reset_n, .synced_n);
  pulse_sample sampler (.clk, .reset_n(synced_n), .pulse, .seen);

  // REQUEST AND END CONDITIONS
  // start_last leaves reset high, so a start held through reset starts nothing. A request made
  // while rest runs waits, and start taken low withdraws it.
  wire asked     = (start & ~start_last) | (waiting & start);
  wire request   = start & ~start_last;
  wire withdrawn = ~start;
  wire silent    = ~seen & (silence == 8'(SILENCE - 1));
  wire third     = seen & (periods == 6'(DISCARDED));
  wire last      = seen & (periods == 6'(PERIODS - 1));

  always_ff @(posedge clk or negedge synced_n)
    if (!synced_n) begin
      state      <= IDLE;
      pd         <= 1'b1;
      done       <= 1'b0;
      count      <= '0;
      overflow   <= 1'b0;
      timeout    <= 1'b0;
      start_last <= 1'b1;
      periods    <= '0;
      silence    <= '0;
      rest       <= 10'(REST - 1);
      waiting    <= 1'b0;
    end else begin
      start_last <= start;

      case (state)
        IDLE: begin
          if (rest != '0) rest <= rest - 10'd1;
          // the request clears the result at once, so a stale done is never read as the new one
          if (request) begin
            done     <= 1'b0;
            count    <= '0;
            overflow <= 1'b0;
            timeout  <= 1'b0;
          end
          if (asked && rest == '0) begin
            state    <= DISCARD;
            pd       <= 1'b0;
            periods  <= '0;
            silence  <= '0;
            waiting  <= 1'b0;
          end else
            waiting  <= asked;
        end

        default: begin
          silence <= seen ? '0 : silence + 8'd1;

          // SATURATING COUNT
          if (state == COUNT) begin
            if (&count) overflow <= 1'b1;
            else        count    <= count + 13'd1;
          end

          // SEQUENCE
          if (withdrawn) begin
            state <= IDLE;
            pd    <= 1'b1;
            rest  <= 10'(REST - 1);
          end else if (silent) begin
            state   <= IDLE;
            pd      <= 1'b1;
            rest    <= 10'(REST - 1);
            done    <= 1'b1;
            timeout <= 1'b1;
          end else if (state == DISCARD && third) begin
            state   <= COUNT;
            periods <= '0;
            count   <= '0;
          end else if (state == COUNT && last) begin
            state <= IDLE;
            pd    <= 1'b1;
            rest  <= 10'(REST - 1);
            done  <= 1'b1;
          end else if (seen) begin
            periods <= periods + 6'd1;
          end
        end
      endcase
    end

endmodule

// Takes the macro's pulse on the falling clock edge, half a clock from where it changes.
module pulse_sample (
  input  logic clk,
  input  logic reset_n,
  input  logic pulse,
  output logic seen         // high for one clock, one clock after the pulse
);

  logic held;

  // The macro launches pulse on a rising edge behind its own clock entry and a flop, so it
  // changes a fraction of a nanosecond after our rising edge, where our own clock tree also
  // lands. We sample it on the falling edge instead, with about 9 ns either side.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) held <= 1'b0;
    else          held <= pulse;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) seen <= 1'b0;
    else          seen <= held;

endmodule

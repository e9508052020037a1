// Reset synchroniser: asserts at once, releases on the second clock edge.
module reset_sync (
  input  logic clk,
  input  logic reset_n,     // asynchronous, active low
  output logic synced_n
);

  logic first;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {synced_n, first} <= 2'b00;
    else          {synced_n, first} <= {first, 1'b1};

endmodule

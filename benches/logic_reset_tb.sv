// Reset test of the control: every output bit must be 0 or 1 from reset on.
`timescale 1ns/1ps

module logic_reset_tb;

  logic        clk = 1'b0;
  logic        reset_n = 1'bx;      // unknown until the supply is up
  logic        start = 1'bx;
  logic        pulse = 1'bx;
  logic        pd, done, overflow, timeout;
  logic [12:0] count;

  int          unknowns = 0;
  bit          watching = 1'b0;

  control dut (.*);

  always #10 clk = ~clk;

  task automatic look(input string where);
    logic [16:0] outputs;
    outputs = {pd, done, count, overflow, timeout};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknowns++;
        $display("unknown output bit %0d at %s (t = %0t)", bit_index, where, $time);
      end
  endtask

  // OUTPUTS AT EVERY EDGE
  always @(posedge clk or negedge clk)
    if (watching) begin
      #1 look("a clock edge");
    end

  // MACRO
  // one-clock pulses every 30 clocks while awake, cleared by pd
  int edges;
  always @(posedge clk or posedge pd)
    if (pd) begin
      edges = 0;
      if (watching) pulse <= 1'b0;
    end else begin
      edges = edges + 1;
      pulse <= edges % 30 == 0;
    end

  // RESET RELEASED, INPUTS DEFINED
  // four edges in reset, released between edges, then ten edges to settle
  task automatic release_reset();
    repeat (4) @(posedge clk);
    @(negedge clk) begin
      reset_n = 1'b1;
      start = 1'b0;
      pulse = 1'b0;
    end
    repeat (10) @(posedge clk);
  endtask

  initial begin
    // RESET FROM POWER-ON, INPUTS UNKNOWN
    #0.5 reset_n = 1'b0;
    #0.5 look("reset asserted, no clock edge yet");
    watching = 1'b1;
    release_reset();

    // A CONVERSION, THEN RESET IN THE NEXT ONE
    @(negedge clk) start = 1'b1;
    wait (done === 1'b1);
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
    repeat (500) @(posedge clk);
    @(negedge clk) reset_n = 1'b0;
    #1 look("reset asserted between edges");
    start = 1'bx;
    pulse = 1'bx;
    release_reset();

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // a bounded run: the conversion above takes about 2100 clocks after the control's 1024-clock sleep
  initial begin
    #200us;
    $display("reset test hung");
    $finish;
  end

endmodule

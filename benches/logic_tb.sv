// Self-checking bench of the control around pulse trains of the calibrated model.
`timescale 1ns/1ps

module logic_tb;

  localparam int WORDS = 128;         // as model/pulses.py writes them
  localparam int LIMIT = 40000;       // clocks a conversion may take before it counts as hung
  localparam int FULL = 8191;
  localparam int REST = 1024;         // the control's sleep before a release, in clocks
  localparam logic [31:0] NONE = '1;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic        pulse = 1'b0;
  logic        pd, done, overflow, timeout;
  logic [12:0] count;

  int          failures = 0;
  string       folder;
  logic [31:0] words [WORDS];         // expected count, then the edge of each pulse
  int          edges;                 // rising edges since the release
  int          next;                  // word of the next pulse
  int          slept = 0;             // rising edges with pd high since it last rose

  control dut (.*);

  always #10 clk = ~clk;

  // MACRO
  // pulse rises at the listed edges for one clock; pd clears it as it clears pulsegen.
  always @(posedge clk or posedge pd)
    if (pd) begin
      edges = 0;
      next = 1;
      pulse <= 1'b0;
    end else begin
      edges = edges + 1;
      if (next < WORDS && words[next] == edges) begin
        pulse <= 1'b1;
        next = next + 1;
      end else
        pulse <= 1'b0;
    end

  // STEPS
  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  task automatic load(input string name);
    for (int i = 0; i < WORDS; i++) words[i] = NONE;
    $readmemh({folder, "/", name, ".hex"}, words);
    check({name, ": train read"}, words[0] !== NONE);
  endtask

  task automatic clocks(input int number);
    repeat (number) @(posedge clk);
    #1;
  endtask

  // a request is a rising edge of start, so start is taken low for a clock first
  task automatic request;
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
    clocks(1);
  endtask

  // SLEEP BEFORE EACH RELEASE
  always @(posedge clk) slept <= pd === 1'b1 ? slept + 1 : 0;
  always @(negedge pd) #1 check($sformatf("asleep %0d clocks before the release, at least %0d", slept, REST),
                               slept >= REST);

  // a request, then the release once the control's sleep has run out
  task automatic wake(input string name);
    int waited;
    request();
    check({name, ": result cleared at the request"}, done === 1'b0 && timeout === 1'b0 && overflow === 1'b0
                                                      && count === 13'd0);
    waited = 0;
    while (pd !== 1'b0 && waited <= REST) begin
      clocks(1);
      waited++;
    end
    check({name, ": released within the sleep"}, pd === 1'b0);
  endtask

  task automatic convert(input string name, input logic timed_out = 1'b0);
    int expected, waited;
    logic early_done;
    load(name);
    expected = words[0];
    wake(name);

    waited = 0;
    early_done = 1'b0;
    while (pd === 1'b0 && waited < LIMIT) begin
      early_done |= done !== 1'b0;
      clocks(1);
      waited++;
    end
    check({name, ": done low while awake"}, !early_done);
    check({name, ": ends"}, waited < LIMIT);

    $display("%s: count %0d (expected %0d), overflow %b, timeout %b, %0d clocks awake",
             name, count, expected > FULL ? FULL : expected, overflow, timeout, waited);
    check({name, ": done"}, done === 1'b1);
    check({name, ": count"}, count === 13'(expected > FULL ? FULL : expected));
    check({name, ": overflow"}, overflow === (expected > FULL));
    check({name, ": timeout"}, timeout === timed_out);

    // result held with start high, then low
    clocks(20);
    @(negedge clk) start = 1'b0;
    clocks(20);
    check({name, ": held"}, done === 1'b1 && pd === 1'b1 && count === 13'(expected > FULL ? FULL : expected)
                            && overflow === (expected > FULL) && timeout === timed_out);
  endtask

  initial begin
    if (!$value$plusargs("trains=%s", folder)) folder = ".";

    // RESET
    clocks(5);
    @(negedge clk) reset_n = 1'b1;
    clocks(5);
    check("idle after reset", pd === 1'b1 && done === 1'b0);

    // CONVERSIONS
    convert("tt_1v30");
    convert("tt_1v40");
    convert("tt_1v50");
    convert("slow_1v20");
    convert("slow_1v25");
    convert("slow_1v55");

    // OVERFLOW AND TIME-OUT, EACH FOLLOWED BY A CONVERSION
    convert("tt_1v14");
    convert("tt_1v40");
    convert("gaps_256");
    convert("tt_1v30");
    convert("stall_1v40", 1'b1);
    convert("tt_1v50");
    convert("gap_257", 1'b1);
    convert("tt_1v30");
    convert("first_255", 1'b1);
    convert("tt_1v40");
    convert("silent", 1'b1);
    convert("tt_1v50");

    // REQUEST WITHDRAWN WHILE IT WAITS FOR THE SLEEP TO RUN OUT
    request();
    clocks(100);
    @(negedge clk) start = 1'b0;
    clocks(2 * REST);
    check("withdrawn while waiting: never released", pd === 1'b1 && done === 1'b0);
    convert("tt_1v40");

    // REQUEST WITHDRAWN IN THE COUNT
    load("tt_1v30");
    wake("withdrawn");
    clocks(1000);
    @(negedge clk) start = 1'b0;
    clocks(1);
    check("withdrawn: asleep at the next edge", pd === 1'b1 && done === 1'b0 && timeout === 1'b0);
    clocks(300);
    check("withdrawn: stays asleep", pd === 1'b1 && done === 1'b0);
    convert("tt_1v50");

    // RESET IN THE COUNT
    load("tt_1v40");
    wake("reset");
    clocks(1500);
    @(negedge clk) reset_n = 1'b0;
    #1;
    check("reset: asleep at once", pd === 1'b1 && done === 1'b0 && count === 13'd0 && overflow === 1'b0
                                   && timeout === 1'b0);
    clocks(3);
    @(negedge clk) reset_n = 1'b1;
    clocks(20);
    check("reset: a start held through reset starts nothing", pd === 1'b1 && done === 1'b0);
    convert("tt_1v30");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

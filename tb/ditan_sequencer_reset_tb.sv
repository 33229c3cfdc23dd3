// Reset test of the sequencer, RTL or gate netlist: no output may be unknown once reset is released.
`timescale 1ns / 1ps

module ditan_sequencer_reset_tb;

  localparam real PERIOD = 40.0;         // 25 MHz
  localparam int  MAX_CYCLES = 200;
  localparam int  MAX_REPORTS = 20;
  localparam int  CASES = 4;

  logic clk;
  logic rst_n;
  logic en_low;                           // low at reset, raised later
  logic en_high;                          // high through reset
  logic released;
  int   unknown_outputs;
  int   cycle;

  // Low from their declarations, which give the inputs no edge at time zero.
  logic rst_n_declared = 1'b0;
  logic en_declared = 1'b0;
  logic en_alone_declared = 1'b0;

  string     case_name [CASES] = '{"asleep_at_reset", "awake_at_reset", "declared_low", "en_declared_low"};
  wire [CASES-1:0] bias_en, start, fast, ready;

  // INSTANCES
  ditan_sequencer asleep_at_reset (
    .clk(clk), .rst_n(rst_n), .en(en_low),
    .bias_en(bias_en[0]), .start(start[0]), .fast(fast[0]), .ready(ready[0])
  );

  ditan_sequencer awake_at_reset (
    .clk(clk), .rst_n(rst_n), .en(en_high),
    .bias_en(bias_en[1]), .start(start[1]), .fast(fast[1]), .ready(ready[1])
  );

  ditan_sequencer declared_low (
    .clk(clk), .rst_n(rst_n_declared), .en(en_declared),
    .bias_en(bias_en[2]), .start(start[2]), .fast(fast[2]), .ready(ready[2])
  );

  ditan_sequencer en_declared_low (
    .clk(clk), .rst_n(1'b1), .en(en_alone_declared),
    .bias_en(bias_en[3]), .start(start[3]), .fast(fast[3]), .ready(ready[3])
  );

  // CLOCK
  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  always @(posedge clk) cycle++;

  // CHECKS
  // Each output is tested on its own, because $isunknown on a concatenation misreads in this Icarus.
  function automatic void check(int index, string name, logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= MAX_REPORTS)
        $display("UNKNOWN %0.1f ns, cycle %0d: %s.%s is %b", $realtime, cycle, case_name[index], name, value);
    end
  endfunction

  function automatic void check_all();
    if (!released) return;
    for (int index = 0; index < CASES; index++) begin
      check(index, "bias_en", bias_en[index]);
      check(index, "start", start[index]);
      check(index, "fast", fast[index]);
      check(index, "ready", ready[index]);
    end
  endfunction

  always @(negedge clk) check_all();

  always @(posedge clk) begin
    #1;
    check_all();
  end

  // STIMULUS
  initial begin
    unknown_outputs = 0;
    cycle = 0;
    released = 1'b0;
    rst_n = 1'b0;
    en_low = 1'b0;
    en_high = 1'b1;

    repeat (5) @(posedge clk);
    #10;
    rst_n = 1'b1;
    rst_n_declared = 1'b1;
    released = 1'b1;
    #0.5;
    check_all();

    repeat (8) @(posedge clk);
    #15;
    en_low = 1'b1;
    en_declared = 1'b1;
    en_alone_declared = 1'b1;

    while (ready !== {CASES{1'b1}} && cycle < MAX_CYCLES)
      @(posedge clk);
    // A wake that never reaches ready leaves the test without a figure, so a stuck output fails it.
    if (cycle >= MAX_CYCLES) begin
      $display("ready did not rise in every instance within %0d cycles", MAX_CYCLES);
      $finish;
    end
    repeat (4) @(posedge clk);

    #15;
    en_low = 1'b0;
    en_declared = 1'b0;
    en_alone_declared = 1'b0;
    repeat (4) @(posedge clk);
    #10;

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

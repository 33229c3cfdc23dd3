// Reset test of the sequencer, RTL or gate netlist: no output may be unknown once reset is released.
`timescale 1ns / 1ps

module ditan_sequencer_reset_tb;

  localparam real PERIOD = 40.0;         // 25 MHz
  localparam int  MAX_CYCLES = 200;
  localparam int  MAX_REPORTS = 20;

  logic clk;
  logic rst_n;
  logic en_low;                           // low at reset, raised later
  logic en_high;                          // high through reset
  logic released;
  int   unknown_outputs;
  int   cycle;

  wire  bias_en_low, start_low, fast_low, ready_low;
  wire  bias_en_high, start_high, fast_high, ready_high;

  ditan_sequencer asleep_at_reset (
    .clk(clk), .rst_n(rst_n), .en(en_low),
    .bias_en(bias_en_low), .start(start_low), .fast(fast_low), .ready(ready_low)
  );

  ditan_sequencer awake_at_reset (
    .clk(clk), .rst_n(rst_n), .en(en_high),
    .bias_en(bias_en_high), .start(start_high), .fast(fast_high), .ready(ready_high)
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
  function automatic void check(string dut_name, string name, logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= MAX_REPORTS)
        $display("UNKNOWN %0.1f ns, cycle %0d: %s.%s is %b", $realtime, cycle, dut_name, name, value);
    end
  endfunction

  function automatic void check_all();
    if (!released) return;
    check("asleep_at_reset", "bias_en", bias_en_low);
    check("asleep_at_reset", "start", start_low);
    check("asleep_at_reset", "fast", fast_low);
    check("asleep_at_reset", "ready", ready_low);
    check("awake_at_reset", "bias_en", bias_en_high);
    check("awake_at_reset", "start", start_high);
    check("awake_at_reset", "fast", fast_high);
    check("awake_at_reset", "ready", ready_high);
  endfunction

  always @(negedge clk) check_all();

  always @(posedge clk) begin
    #1;
    check_all();
  end

  // STIMULUS
  // Reset is assigned at time zero rather than in the declarations, so that the clears see an edge.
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
    released = 1'b1;
    #0.5;
    check_all();

    repeat (8) @(posedge clk);
    #15;
    en_low = 1'b1;

    while (!(ready_low === 1'b1 && ready_high === 1'b1) && cycle < MAX_CYCLES)
      @(posedge clk);
    if (cycle >= MAX_CYCLES)
      $display("ready did not rise in both instances within %0d cycles", MAX_CYCLES);
    repeat (4) @(posedge clk);

    #15;
    en_low = 1'b0;
    repeat (4) @(posedge clk);
    #10;

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

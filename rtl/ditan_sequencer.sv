// Wake-up sequencer that steps the DITAN front end from sleep to ready on the 25 MHz clock.
module ditan_sequencer #(
  parameter int START_CYCLES = 11,
  parameter int FAST_CYCLES  = 19,
  parameter int READY_CYCLES = 20
) (
  input  logic clk,
  input  logic rst_n,     // asynchronous, forces sleep
  input  logic en,        // asynchronous wake request
  output logic bias_en,
  output logic bias_en_b,
  output logic start,
  output logic fast,
  output logic fast_b,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

  logic                  awake_n;
  logic                  gated_clk;
  logic                  sync_first;
  logic                  sync_second;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic                  start_q;
  logic                  fast_q;
  logic                  ready_q;

  // REFERENCE ENABLE
  // The bias starts while en is still being synchronised, so it follows en without a clock.
  assign bias_en   = en & rst_n;
  assign bias_en_b = ~bias_en;
  assign awake_n   = ~bias_en;

  // CLOCK GATE
  ditan_clock_gate clock_gate (
    .clk      (clk),
    .enable   (bias_en),
    .gated_clk(gated_clk)
  );

  // SYNCHRONISER
  // Every flop is cleared while en is low, so a short low pulse on en restarts the whole sequence.
  always_ff @(posedge gated_clk or posedge awake_n) begin
    if (awake_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // CYCLE COUNT
  always_comb begin
    if (!sync_second)
      count_next = '0;
    else if (count == COUNT_BITS'(READY_CYCLES))
      count_next = count;
    else
      count_next = count + 1'b1;
  end

  always_ff @(posedge gated_clk or posedge awake_n) begin
    if (awake_n) begin
      count   <= '0;
      start_q <= 1'b0;
      fast_q  <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      count   <= count_next;
      start_q <= sync_first & (count_next < COUNT_BITS'(START_CYCLES));
      fast_q  <= sync_first & (count_next < COUNT_BITS'(FAST_CYCLES));
      ready_q <= sync_first & (count_next >= COUNT_BITS'(READY_CYCLES));
    end
  end

  // OUTPUTS
  // Gated with bias_en as well, so every output drops with en at once and is defined while asleep.
  assign start  = start_q & bias_en;
  assign fast   = fast_q & bias_en;
  assign fast_b = ~fast;
  assign ready  = ready_q & bias_en;

endmodule

// Latch-based clock gate: the enable is taken while the clock is low, so gated_clk never glitches.
module ditan_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule

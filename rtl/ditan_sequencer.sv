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
  output logic start,
  output logic fast,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

  logic                  asleep;
  logic                  clock_enable;
  logic                  gated_clk;
  logic                  sync_first;
  logic                  sync_second;
  logic [COUNT_BITS-1:0] count;          // cycles since start rose
  logic                  start_q;
  logic                  fast_q;
  logic                  ready_q;

  // REFERENCE ENABLE
  // The bias starts while en is still being synchronised, so it follows en without a clock.
  assign bias_en = en & rst_n;

  // The clear is driven from always_comb, which runs once at time zero after every procedure has
  // started, so the clears take effect when en or rst_n is low from time zero with no edge of its own.
  always_comb asleep = ~bias_en;

  // CLOCK GATE
  // Shut asleep, whichever input put the sequencer to sleep, and shut once ready is set.
  assign clock_enable = bias_en & ~ready_q;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(clock_enable),
    .GCLK(gated_clk)
  );

  // SYNCHRONISER
  // Only the first stage has a data input of 1, so it alone can see the clear released near a clock edge.
  always_ff @(posedge gated_clk or posedge asleep) begin
    if (asleep) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // CYCLE COUNT AND OUTPUT FLOPS
  always_ff @(posedge gated_clk or posedge asleep) begin
    if (asleep) begin
      count   <= '0;
      start_q <= 1'b0;
      fast_q  <= 1'b0;
      ready_q <= 1'b0;
    end else if (sync_second) begin
      if (count != COUNT_BITS'(READY_CYCLES))
        count <= count + 1'b1;
      start_q <= count < COUNT_BITS'(START_CYCLES);
      fast_q  <= count < COUNT_BITS'(FAST_CYCLES);
      ready_q <= count >= COUNT_BITS'(READY_CYCLES);
    end
  end

  // OUTPUTS
  // Gated with bias_en as well, so that every output is low asleep whatever state the flops hold.
  assign start = start_q & bias_en;
  assign fast  = fast_q & bias_en;
  assign ready = ready_q & bias_en;

endmodule

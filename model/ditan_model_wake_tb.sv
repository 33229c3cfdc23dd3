// Testbench that holds the model's ready against the sequencer RTL over random en and rst_n patterns.
`timescale 1ps / 1fs

module ditan_model_wake_tb;

  real  rf_in = 0.0;
  real  out_p;
  real  out_n;
  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic model_ready;
  logic bias_en;
  logic start;
  logic fast;
  logic rtl_ready;
  int   mismatches = 0;
  int   rises = 0;
  int   seed = 7;

  ditan_model model (.rf_in(rf_in), .out_p(out_p), .out_n(out_n), .clk(clk), .rst_n(rst_n), .en(en),
                     .ready(model_ready));
  ditan_sequencer rtl (.clk(clk), .rst_n(rst_n), .en(en), .bias_en(bias_en), .start(start), .fast(fast),
                       .ready(rtl_ready));

  always #20000 clk = ~clk;

  // STIMULUS
  // Gaps from 1 ns to 1.2 us, so some wakes complete and others are cut at every stage.
  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    #60000 rst_n = 1'b1;
    for (int i = 0; i < 80; i++) begin
      #($urandom(seed) % 1200000 + 1000);
      en = ($urandom(seed) % 4) != 0;
      if ($urandom(seed) % 10 == 0) begin
        rst_n = 1'b0;
        #($urandom(seed) % 50000 + 1000);
        rst_n = 1'b1;
      end
    end
    $display("wake_mismatches %0d", mismatches);
    $display("wake_ready_rises %0d", rises);
    $finish;
  end

  // CHECKS
  // Compared 1 ps after any change, so the two need not move in the same delta cycle.
  always @(posedge rtl_ready) rises++;

  always @(model_ready or rtl_ready)
    #1 if (model_ready !== rtl_ready) begin
      mismatches++;
      $display("%t model ready %b, RTL ready %b", $realtime, model_ready, rtl_ready);
    end

  always @(posedge clk)
    if (!bias_en && (out_p != 0.0 || out_n != 0.0)) begin
      mismatches++;
      $display("%t outputs not at 0 V asleep", $realtime);
    end

endmodule

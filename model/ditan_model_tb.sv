// Testbench that wakes the DITAN model, reads its figures and prints them for the model bench.
`timescale 1ps / 1fs

module ditan_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real TONE_HZ = 500.0e6;
  localparam real TONE_V = 1.0e-3;
  localparam real STEP_PS = 10.0;
  localparam int  SETTLE_PERIODS = 200;   // past the summing and coupling high-pass corners
  localparam int  MEASURE_PERIODS = 100;

  real  rf_in;
  real  out_p;
  real  out_n;
  logic clk;
  logic rst_n;
  logic en;
  logic ready;

  ditan_model dut (.*);

  // CLOCK
  // 25 MHz, as the wake bench drives it: rising at 20 ns and every 40 ns after.
  initial begin
    clk = 1'b0;
    #20000;
    forever begin
      clk = 1'b1;
      #20000;
      clk = 1'b0;
      #20000;
    end
  end

  // WAKE
  real t_en;
  real t_ready;

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    rf_in = 0.0;
    #60000 rst_n = 1'b1;
    #(170000 - 60000) en = 1'b1;
    t_en = $realtime;
  end

  // TONE AND READ-OUT
  // The tone starts at ready; its amplitude is taken by correlation over whole periods.
  real sum_sin;
  real sum_cos;
  real phase;
  real tone_gain_db;
  real worst_s11;
  real frequency;
  int  samples;

  initial begin
    @(posedge ready);
    t_ready = $realtime;
    sum_sin = 0.0;
    sum_cos = 0.0;
    samples = 0;
    for (int n = 0; n < (SETTLE_PERIODS + MEASURE_PERIODS) * 200; n++) begin
      phase = 2.0 * PI * TONE_HZ * ($realtime - t_ready) * 1.0e-12;
      rf_in = TONE_V * $sin(phase);
      #(STEP_PS);
      if (n >= SETTLE_PERIODS * 200) begin
        sum_sin = sum_sin + (out_p - out_n) * $sin(phase);
        sum_cos = sum_cos + (out_p - out_n) * $cos(phase);
        samples = samples + 1;
      end
    end
    tone_gain_db = 20.0 * $log10(2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / samples / TONE_V);

    worst_s11 = -1.0e9;
    for (int k = 0; k < 200; k++) begin
      frequency = 50.0e6 + k * (860.0e6 - 50.0e6) / 199.0;
      if (dut.s11_db(frequency) > worst_s11)
        worst_s11 = dut.s11_db(frequency);
    end

    $display("model_value gain_500m_db %.6f", dut.gain_db(500.0e6));
    $display("model_value tone_gain_500m_db %.6f", tone_gain_db);
    $display("model_value nf_100m_db %.6f", dut.nf_db(100.0e6));
    $display("model_value nf_500m_db %.6f", dut.nf_db(500.0e6));
    $display("model_value nf_860m_db %.6f", dut.nf_db(860.0e6));
    $display("model_value s11_max_db %.6f", worst_s11);
    $display("model_value s11_500m_db %.6f", dut.s11_db(500.0e6));
    $display("model_value ready_ns %.6f", (t_ready - t_en) * 1.0e-3);
    $finish;
  end

  // ASLEEP CHECK
  // Until en rises the outputs must sit at 0 V and ready low.
  initial begin
    #169000;
    if (out_p != 0.0 || out_n != 0.0 || ready !== 1'b0)
      $fatal(1, "ditan_model_tb: the model is not asleep before en");
  end

  // TIMEOUT
  initial begin
    #5000000;
    $fatal(1, "ditan_model_tb: ready never rose");
  end

endmodule

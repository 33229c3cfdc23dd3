// Real-number model of the DITAN balun LNA and its wake-up sequencer, for chip-level simulation.
`timescale 1ps / 1fs

module ditan_model (
  input  var real rf_in,    // voltage at the pin, X
  output var real out_p,
  output var real out_n,
  input  logic    clk,      // 25 MHz
  input  logic    rst_n,    // asynchronous, forces sleep
  input  logic    en,       // asynchronous wake request
  output logic    ready
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;

  // PARAMETERS
  // Read at time zero from the file named by +ditan_model_params=PATH, one "name value" a line.
  real start_edges;         // gated edges up to the one that raises start
  real ready_cycles;        // counted cycles to ready
  real time_step_ps;        // step of the signal path in time
  real out_level;           // output DC level awake, V
  real buffer_gain;         // follower gain from one summing input, midband
  real buffer_pole_hz;
  real buffer_low_hz;       // summing MIMs against the follower gate resistor
  real weight_b;            // second summing input against the first
  real drain_gain_cgn;      // midband, X to each drain with the buffers as its load
  real drain_gain_cgp;
  real drain_gain_csn;
  real drain_gain_csp;
  real core_zero_p_hz;      // CG drains summed as the buffer weighs them
  real core_pole_p_hz;
  real core_low_p_hz;
  real core_delay_p_ps;     // excess phase of the higher poles, as a delay
  real core_zero_n_hz;      // CS drains, likewise
  real core_pole_n_hz;
  real core_low_n_hz;       // CS gate coupling MIMs against the gate resistors
  real core_delay_n_ps;
  real input_conductance;   // at X, core with its loads
  real input_capacitance;
  real pad_capacitance;     // pad and ESD at X
  real coupling_capacitance;  // off-chip, ahead of the pin
  real source_resistance;
  real noise_frequency_hz;  // reference frequency of the noise terms
  real core_excess_white;   // core F - 1 at the summing nodes
  real core_excess_flicker;
  real core_excess_rising;
  real buffer_noise_white;  // one buffer's output noise, V^2/Hz
  real buffer_noise_flicker;
  real buffer_noise_rising;

  task automatic read_parameters;
    string path;
    logic [8*32-1:0] name;   // $fscanf fills a packed vector; a string stays empty in Icarus
    real value;
    int file;
    int fields;
    int seen;
    if (!$value$plusargs("ditan_model_params=%s", path))
      path = "ditan_model.params";
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ditan_model: cannot open %s", path);
    seen = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %g\n", name, value);
      if (fields != 2) begin
        if (!$feof(file))
          $fatal(1, "ditan_model: %s: line %0d is not a name and a number", path, seen + 1);
      end else begin
        seen = seen + 1;
        case (name)
          "start_edges":          start_edges = value;
          "ready_cycles":         ready_cycles = value;
          "time_step_ps":         time_step_ps = value;
          "out_level":            out_level = value;
          "buffer_gain":          buffer_gain = value;
          "buffer_pole_hz":       buffer_pole_hz = value;
          "buffer_low_hz":        buffer_low_hz = value;
          "weight_b":             weight_b = value;
          "drain_gain_cgn":       drain_gain_cgn = value;
          "drain_gain_cgp":       drain_gain_cgp = value;
          "drain_gain_csn":       drain_gain_csn = value;
          "drain_gain_csp":       drain_gain_csp = value;
          "core_zero_p_hz":       core_zero_p_hz = value;
          "core_pole_p_hz":       core_pole_p_hz = value;
          "core_low_p_hz":        core_low_p_hz = value;
          "core_delay_p_ps":      core_delay_p_ps = value;
          "core_zero_n_hz":       core_zero_n_hz = value;
          "core_pole_n_hz":       core_pole_n_hz = value;
          "core_low_n_hz":        core_low_n_hz = value;
          "core_delay_n_ps":      core_delay_n_ps = value;
          "input_conductance":    input_conductance = value;
          "input_capacitance":    input_capacitance = value;
          "pad_capacitance":      pad_capacitance = value;
          "coupling_capacitance": coupling_capacitance = value;
          "source_resistance":    source_resistance = value;
          "noise_frequency_hz":   noise_frequency_hz = value;
          "core_excess_white":    core_excess_white = value;
          "core_excess_flicker":  core_excess_flicker = value;
          "core_excess_rising":   core_excess_rising = value;
          "buffer_noise_white":   buffer_noise_white = value;
          "buffer_noise_flicker": buffer_noise_flicker = value;
          "buffer_noise_rising":  buffer_noise_rising = value;
          default: $fatal(1, "ditan_model: %s: unknown parameter %0s", path, name);
        endcase
      end
    end
    $fclose(file);
    if (seen != 32)
      $fatal(1, "ditan_model: %s holds %0d parameters, 32 expected", path, seen);
  endtask

  // FIRST-ORDER FACTORS
  // A corner of 0 Hz leaves its factor out.
  function automatic real high_pass_magnitude(real f, real corner);
    if (corner <= 0.0) return 1.0;
    return (f / corner) / $sqrt(1.0 + (f / corner) ** 2);
  endfunction

  function automatic real high_pass_phase(real f, real corner);
    if (corner <= 0.0) return 0.0;
    return PI / 2.0 - $atan(f / corner);
  endfunction

  function automatic real pole_zero_magnitude(real f, real zero, real pole);
    real magnitude;
    magnitude = 1.0;
    if (zero > 0.0) magnitude = magnitude * $sqrt(1.0 + (f / zero) ** 2);
    if (pole > 0.0) magnitude = magnitude / $sqrt(1.0 + (f / pole) ** 2);
    return magnitude;
  endfunction

  function automatic real pole_zero_phase(real f, real zero, real pole);
    real phase;
    phase = 0.0;
    if (zero > 0.0) phase = phase + $atan(f / zero);
    if (pole > 0.0) phase = phase - $atan(f / pole);
    return phase;
  endfunction

  // GAIN
  // Each side is the buffer's gain times its two drains summed by the summing MIMs:
  //   K_p = K_cgn + w_b K_cgp, K_n = K_csn + w_b K_csp
  //   H_side(f) = A HP_buf(f) / (1 + jf/f_buf) * K_side HP_side(f) M_side(f) exp(-j 2 pi f tau_side)
  //   G(f) = H_p(f) - H_n(f), X to out_p - out_n
  // M_side is a single zero (1 + jf/f_z) or a single pole 1 / (1 + jf/f_p), whichever the core's
  // magnitude at 500 MHz asks for, and the delay tau_side carries the rest of its phase.
  function automatic real core_gain(bit cs_side);
    return cs_side ? drain_gain_csn + weight_b * drain_gain_csp : drain_gain_cgn + weight_b * drain_gain_cgp;
  endfunction

  function automatic real side_magnitude(real f, bit cs_side);
    real buffer_part;
    buffer_part = buffer_gain * high_pass_magnitude(f, buffer_low_hz) * pole_zero_magnitude(f, 0.0, buffer_pole_hz);
    if (cs_side)
      return buffer_part * core_gain(1) * high_pass_magnitude(f, core_low_n_hz) * pole_zero_magnitude(f, core_zero_n_hz, core_pole_n_hz);
    return buffer_part * core_gain(0) * high_pass_magnitude(f, core_low_p_hz) * pole_zero_magnitude(f, core_zero_p_hz, core_pole_p_hz);
  endfunction

  function automatic real side_phase(real f, bit cs_side);
    real buffer_part;
    buffer_part = high_pass_phase(f, buffer_low_hz) + pole_zero_phase(f, 0.0, buffer_pole_hz);
    if (cs_side)
      return buffer_part + high_pass_phase(f, core_low_n_hz) + pole_zero_phase(f, core_zero_n_hz, core_pole_n_hz)
             - 2.0 * PI * f * core_delay_n_ps * 1.0e-12;
    return buffer_part + high_pass_phase(f, core_low_p_hz) + pole_zero_phase(f, core_zero_p_hz, core_pole_p_hz)
           - 2.0 * PI * f * core_delay_p_ps * 1.0e-12;
  endfunction

  function automatic real gain(real f);
    real real_part;
    real imag_part;
    real_part = side_magnitude(f, 0) * $cos(side_phase(f, 0)) - side_magnitude(f, 1) * $cos(side_phase(f, 1));
    imag_part = side_magnitude(f, 0) * $sin(side_phase(f, 0)) - side_magnitude(f, 1) * $sin(side_phase(f, 1));
    return $sqrt(real_part ** 2 + imag_part ** 2);
  endfunction

  function automatic real gain_db(real f);
    return 20.0 * $log10(gain(f));
  endfunction

  // INPUT MATCH
  // Y_X = G_in + jwC_in + jwC_pad at the pin, Z_in = 1/Y_X + 1/(jwC_couple), S11 = (Z_in - R_s)/(Z_in + R_s)
  function automatic real s11_db(real f);
    real w;
    real y_real;
    real y_imag;
    real z_real;
    real z_imag;
    real numerator;
    real denominator;
    w = 2.0 * PI * f;
    y_real = input_conductance;
    y_imag = w * (input_capacitance + pad_capacitance);
    z_real = y_real / (y_real ** 2 + y_imag ** 2);
    z_imag = -y_imag / (y_real ** 2 + y_imag ** 2) - 1.0 / (w * coupling_capacitance);
    numerator = (z_real - source_resistance) ** 2 + z_imag ** 2;
    denominator = (z_real + source_resistance) ** 2 + z_imag ** 2;
    return 10.0 * $log10(numerator / denominator);
  endfunction

  // Source voltage to X: |Z_X / (Z_in + R_s)|
  function automatic real source_to_x(real f);
    real w;
    real y_real;
    real y_imag;
    real z_real;
    real z_imag;
    w = 2.0 * PI * f;
    y_real = input_conductance;
    y_imag = w * (input_capacitance + pad_capacitance);
    z_real = y_real / (y_real ** 2 + y_imag ** 2);
    z_imag = -y_imag / (y_real ** 2 + y_imag ** 2);
    return $sqrt((z_real ** 2 + z_imag ** 2)
                 / ((z_real + source_resistance) ** 2 + (z_imag - 1.0 / (w * coupling_capacitance)) ** 2));
  endfunction

  // NOISE FIGURE
  // F = 1 + E_core(f) + 2 S_buf(f) / (4 k T0 R_s |H_s->X(f) G(f)|^2), with each term of the form
  // white + flicker f0/f + rising (f/f0)^2. E_core already holds the cancellation at the summing nodes.
  function automatic real noise_terms(real f, real white, real flicker, real rising);
    return white + flicker * noise_frequency_hz / f + rising * (f / noise_frequency_hz) ** 2;
  endfunction

  function automatic real nf_db(real f);
    real source_at_output;
    real factor;
    source_at_output = 4.0 * BOLTZMANN * T0 * source_resistance * (source_to_x(f) * gain(f)) ** 2;
    factor = 1.0 + noise_terms(f, core_excess_white, core_excess_flicker, core_excess_rising)
           + 2.0 * noise_terms(f, buffer_noise_white, buffer_noise_flicker, buffer_noise_rising) / source_at_output;
    return 10.0 * $log10(factor);
  endfunction

  // WAKE SEQUENCE
  // bias_en follows en at once. The clock gate passes edges while bias_en is high, and ready rises on
  // the edge that ends ready_cycles counted cycles after the start_edges edges that raise start, as in the sequencer.
  logic bias_en;
  logic gate_open;
  int   edges;

  assign bias_en = en & rst_n;

  always_latch
    if (!clk) gate_open = bias_en;

  always @(posedge clk or negedge bias_en) begin
    if (!bias_en) begin
      edges <= 0;
      ready <= 1'b0;
    end else if (gate_open) begin
      if (edges < start_edges + ready_cycles)
        edges <= edges + 1;
      if (edges + 1 >= start_edges + ready_cycles)
        ready <= 1'b1;
    end
  end

  // SIGNAL PATH IN TIME
  // The high-pass corners and the poles are first-order sections, taken to discrete time by the
  // bilinear transform at time_step_ps (y = b0 x + b1 x_prev - a1 y_prev). A zero is x + dx/dt / w_z,
  // with dx/dt a central difference on the delay line, so it needs no extra pole.
  localparam int SECTIONS = 8;
  localparam int CG_HIGH_PASS = 0, CG_POLE = 1, CS_HIGH_PASS = 2, CS_POLE = 3;
  localparam int BUF_P_HIGH_PASS = 4, BUF_P_POLE = 5, BUF_N_HIGH_PASS = 6, BUF_N_POLE = 7;
  localparam int DELAY_SAMPLES = 1024;

  real b0 [SECTIONS];
  real b1 [SECTIONS];
  real a1 [SECTIONS];
  real x_prev [SECTIONS];
  real y_prev [SECTIONS];
  real line_p [DELAY_SAMPLES];
  real line_n [DELAY_SAMPLES];
  int  head;

  function automatic void set_section(int k, real corner, bit high_pass);
    real kc;
    if (corner <= 0.0) begin
      b0[k] = 1.0; b1[k] = 0.0; a1[k] = 0.0;
      return;
    end
    kc = 2.0 / (time_step_ps * 1.0e-12 * 2.0 * PI * corner);
    b0[k] = (high_pass ? kc : 1.0) / (1.0 + kc);
    b1[k] = (high_pass ? -kc : 1.0) / (1.0 + kc);
    a1[k] = (1.0 - kc) / (1.0 + kc);
  endfunction

  function automatic real run_section(int k, real x);
    real y;
    y = b0[k] * x + b1[k] * x_prev[k] - a1[k] * y_prev[k];
    x_prev[k] = x;
    y_prev[k] = y;
    return y;
  endfunction

  // Value delay_ps ago, by linear interpolation between samples.
  function automatic real delayed(bit cs_side, real delay_ps);
    real position;
    int  whole;
    real fraction;
    real newer;
    real older;
    position = delay_ps / time_step_ps;
    whole = $rtoi(position);
    fraction = position - whole;
    newer = cs_side ? line_n[(head - whole + DELAY_SAMPLES) % DELAY_SAMPLES]
                    : line_p[(head - whole + DELAY_SAMPLES) % DELAY_SAMPLES];
    older = cs_side ? line_n[(head - whole - 1 + DELAY_SAMPLES) % DELAY_SAMPLES]
                    : line_p[(head - whole - 1 + DELAY_SAMPLES) % DELAY_SAMPLES];
    return newer + fraction * (older - newer);
  endfunction

  function automatic real zero_and_delay(bit cs_side, real zero, real delay_ps);
    real slope;
    if (zero <= 0.0) return delayed(cs_side, delay_ps);
    slope = (delayed(cs_side, delay_ps - time_step_ps / 2.0) - delayed(cs_side, delay_ps + time_step_ps / 2.0))
          / (time_step_ps * 1.0e-12);
    return delayed(cs_side, delay_ps) + slope / (2.0 * PI * zero);
  endfunction

  real side_p;
  real side_n;
  bit  at_rest;

  initial begin
    read_parameters();
    if (core_delay_p_ps < time_step_ps || core_delay_n_ps < time_step_ps
        || (core_delay_p_ps + time_step_ps) / time_step_ps > DELAY_SAMPLES - 2
        || (core_delay_n_ps + time_step_ps) / time_step_ps > DELAY_SAMPLES - 2)
      $fatal(1, "ditan_model: the delays must lie between one step and the delay line's length");
    set_section(CG_HIGH_PASS, core_low_p_hz, 1);
    set_section(CG_POLE, core_pole_p_hz, 0);
    set_section(CS_HIGH_PASS, core_low_n_hz, 1);
    set_section(CS_POLE, core_pole_n_hz, 0);
    set_section(BUF_P_HIGH_PASS, buffer_low_hz, 1);
    set_section(BUF_P_POLE, buffer_pole_hz, 0);
    set_section(BUF_N_HIGH_PASS, buffer_low_hz, 1);
    set_section(BUF_N_POLE, buffer_pole_hz, 0);
    head = 0;
    at_rest = 1'b0;
    out_p = 0.0;
    out_n = 0.0;
    forever begin
      #(time_step_ps);
      if (!bias_en) begin
        // Asleep the outputs sit at 0 V, and the next wake starts every state from rest.
        if (!at_rest) begin
          for (int k = 0; k < SECTIONS; k++) begin
            x_prev[k] = 0.0;
            y_prev[k] = 0.0;
          end
          for (int k = 0; k < DELAY_SAMPLES; k++) begin
            line_p[k] = 0.0;
            line_n[k] = 0.0;
          end
          at_rest = 1'b1;
        end
        out_p = 0.0;
        out_n = 0.0;
      end else begin
        at_rest = 1'b0;
        head = (head + 1) % DELAY_SAMPLES;
        line_p[head] = run_section(CG_HIGH_PASS, rf_in);
        line_n[head] = run_section(CS_HIGH_PASS, rf_in);
        side_p = buffer_gain * core_gain(0)
               * run_section(BUF_P_POLE, run_section(BUF_P_HIGH_PASS,
                   run_section(CG_POLE, zero_and_delay(0, core_zero_p_hz, core_delay_p_ps))));
        side_n = buffer_gain * core_gain(1)
               * run_section(BUF_N_POLE, run_section(BUF_N_HIGH_PASS,
                   run_section(CS_POLE, zero_and_delay(1, core_zero_n_hz, core_delay_n_ps))));
        // Before ready the outputs hold their DC level and carry no signal.
        out_p = out_level + (ready ? side_p : 0.0);
        out_n = out_level + (ready ? side_n : 0.0);
      end
    end
  end

endmodule

// Self-checking testbench of the wake-up sequencer against a cycle model of its sequence.
`timescale 1ns / 1ps

module ditan_sequencer_tb;

  localparam real PERIOD = 40.0;         // 25 MHz
  localparam int  MAX_REPORTS = 30;

  logic clk;
  logic rst_n;
  logic en;
  logic bias_en;
  logic start;
  logic fast;
  logic ready;

  logic clock_running;
  int   failures;
  int   start_cycles;
  int   fast_cycles;
  int   ready_cycles;
  int   edges;                            // model: gated edges since the last wake
  logic ready_before_edge;
  int   cycle;
  int   gated_edges;
  string test_case;

  ditan_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .bias_en(bias_en),
    .start  (start),
    .fast   (fast),
    .ready  (ready)
  );

  // CLOCK
  // The clock stops low while clock_running is cleared.
  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2);
      if (clock_running) clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
    end
  end

  always @(posedge clk) cycle++;

  // REFERENCE MODEL
  // Edge 1 sets the first synchroniser stage and edge 2 the second; start and fast rise at edge 3,
  // and every later step counts from there.
  function automatic logic model_awake();
    return en === 1'b1 && rst_n === 1'b1;
  endfunction

  function automatic logic model_ready();
    return model_awake() && edges - 3 >= ready_cycles;
  endfunction

  function automatic logic model_start();
    return model_awake() && edges >= 3 && edges - 3 < start_cycles;
  endfunction

  function automatic logic model_fast();
    return model_awake() && edges >= 3 && edges - 3 < fast_cycles;
  endfunction

  always @(posedge clk) begin
    if (!model_awake())
      edges = 0;
    else if (!model_ready())
      edges = edges + 1;
  end

  always @(negedge en or negedge rst_n) begin
    edges = 0;
    ready_before_edge = 1'b0;
  end

  always @(negedge clk) ready_before_edge = model_ready();

  // CHECKS
  function automatic void fail(string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL %0.1f ns, %s, cycle %0d, edge %0d: %s", $realtime, test_case, cycle, edges, message);
  endfunction

  function automatic void compare(string name, logic actual, logic expected);
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endfunction

  function automatic void check_outputs();
    compare("bias_en", bias_en, model_awake());
    compare("start", start, model_start());
    compare("fast", fast, model_fast());
    compare("ready", ready, model_ready());
  endfunction

  always @(negedge clk) check_outputs();

  always @(posedge clk) begin
    #1;
    check_outputs();
  end

  always @(en or rst_n) begin
    #0.5;
    check_outputs();
  end

  // GATED CLOCK
  // The bench never moves en or rst_n within 1 ns of a clock edge, so the state at the edge is unambiguous.
  always @(posedge dut.gated_clk) begin
    gated_edges++;
    if (!model_awake())
      fail($sformatf("gated clock pulsed asleep (en %b, rst_n %b)", en, rst_n));
    else if (ready_before_edge)
      fail("gated clock pulsed after ready");
  end

  // STIMULUS HELPERS
  task automatic after_edge(real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic sleep_by_en(int count);
    en = 1'b0;
    cycles(count);
  endtask

  // Waits for the model to reach an edge count, then moves 10 ns past that edge.
  task automatic wait_for_edge(int target);
    int guard;
    guard = 0;
    while (edges < target && guard < 4 * ready_cycles + 20) begin
      @(posedge clk);
      #1;
      guard++;
    end
    #9;
    if (edges != target)
      fail($sformatf("model did not reach edge %0d", target));
  endtask

  task automatic wake_to_ready();
    en = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(3);
    compare("ready after the full count", ready, 1'b1);
  endtask

  // The gated clock must stay still while the clock runs, asleep or after ready.
  task automatic expect_still(int count);
    int edges_before;
    edges_before = gated_edges;
    cycles(count);
    if (gated_edges != edges_before)
      fail($sformatf("%0d gated clock edges while it must be shut", gated_edges - edges_before));
  endtask

  // Times every output edge of one wake in clock cycles, independently of the model.
  task automatic timed_wake();
    int start_rise;
    int start_fall;
    int fast_fall;
    int ready_rise;
    int wake_cycle;
    start_rise = -1;
    start_fall = -1;
    fast_fall  = -1;
    ready_rise = -1;
    after_edge(17);
    en = 1'b1;
    wake_cycle = cycle;
    repeat (ready_cycles + 8) begin
      @(posedge clk);
      #2;
      if (start_rise < 0 && start) start_rise = cycle;
      if (start_rise >= 0 && start_fall < 0 && !start) start_fall = cycle;
      if (start_rise >= 0 && fast_fall < 0 && !fast) fast_fall = cycle;
      if (ready_rise < 0 && ready) ready_rise = cycle;
    end
    if (start_rise - wake_cycle != 3)
      fail($sformatf("start rose %0d edges after en, expected 3", start_rise - wake_cycle));
    if (start_fall - start_rise != start_cycles)
      fail($sformatf("start lasted %0d cycles, expected %0d", start_fall - start_rise, start_cycles));
    if (fast_fall - start_rise != fast_cycles)
      fail($sformatf("fast lasted %0d cycles, expected %0d", fast_fall - start_rise, fast_cycles));
    if (ready_rise - start_rise != ready_cycles)
      fail($sformatf("ready rose %0d cycles after start, expected %0d", ready_rise - start_rise, ready_cycles));
  endtask

  // STIMULUS
  initial begin
    failures = 0;
    edges = 0;
    cycle = 0;
    gated_edges = 0;
    ready_before_edge = 1'b0;
    start_cycles = dut.START_CYCLES;
    fast_cycles  = dut.FAST_CYCLES;
    ready_cycles = dut.READY_CYCLES;
    clock_running = 1'b1;

    test_case = "reset at time zero";
    rst_n = 1'b0;
    en = 1'b0;
    expect_still(4);
    rst_n = 1'b1;
    expect_still(4);

    test_case = "normal wake";
    after_edge(17);
    wake_to_ready();
    expect_still(6);
    sleep_by_en(4);

    test_case = "output timing";
    timed_wake();
    sleep_by_en(4);

    test_case = "wake after a completed sleep";
    wake_to_ready();
    sleep_by_en(10);
    expect_still(10);
    wake_to_ready();
    sleep_by_en(3);

    test_case = "en phase across the clock period";
    for (int offset = 3; offset < PERIOD; offset += 3) begin
      after_edge(offset);
      wake_to_ready();
      sleep_by_en(2);
    end

    test_case = "reset mid-sequence";
    after_edge(15);
    en = 1'b1;
    wait_for_edge(7);
    rst_n = 1'b0;
    expect_still(5);
    after_edge(25);
    rst_n = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    sleep_by_en(3);

    test_case = "reset after ready";
    wake_to_ready();
    rst_n = 1'b0;
    expect_still(4);
    rst_n = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    sleep_by_en(3);

    test_case = "short en gaps";
    for (int count = 0; count <= ready_cycles + 4; count += 5) begin
      after_edge(10);
      en = 1'b1;
      wait_for_edge(count);

      // right after a clock edge
      after_edge(2);
      en = 1'b0;
      #6;
      en = 1'b1;
      cycles(3);

      // just before a clock edge
      after_edge(PERIOD - 8);
      en = 1'b0;
      #6;
      en = 1'b1;
      cycles(3);

      // across a clock edge
      after_edge(PERIOD - 3);
      en = 1'b0;
      #6;
      en = 1'b1;
      wait_for_edge(ready_cycles + 3);
      cycles(2);
      sleep_by_en(2);
    end

    test_case = "en gap of two cycles";
    after_edge(10);
    en = 1'b1;
    wait_for_edge(9);
    en = 1'b0;
    #(2 * PERIOD);
    en = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    en = 1'b0;
    #(2 * PERIOD);
    en = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    sleep_by_en(3);

    test_case = "en dropped at every count";
    for (int count = 0; count <= ready_cycles + 3; count++) begin
      after_edge(12);
      en = 1'b1;
      wait_for_edge(count);
      en = 1'b0;
      expect_still(3);
      en = 1'b1;
      wait_for_edge(ready_cycles + 3);
      cycles(2);
      sleep_by_en(2);
    end

    test_case = "rst_n and en together";
    after_edge(10);
    rst_n = 1'b0;
    expect_still(2);
    {rst_n, en} = 2'b11;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    {rst_n, en} = 2'b00;
    expect_still(3);
    {rst_n, en} = 2'b11;
    wait_for_edge(5);
    {rst_n, en} = 2'b00;
    expect_still(3);
    en = 1'b1;
    after_edge(22);
    {rst_n, en} = 2'b10;
    expect_still(3);
    {rst_n, en} = 2'b01;
    expect_still(3);
    rst_n = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    sleep_by_en(3);

    test_case = "rst_n low with en high";
    rst_n = 1'b0;
    en = 1'b1;
    expect_still(12);
    rst_n = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    sleep_by_en(3);

    test_case = "clock held after ready";
    wake_to_ready();
    #5;
    clock_running = 1'b0;
    #(10 * PERIOD);
    check_outputs();
    en = 1'b0;
    #(2 * PERIOD);
    en = 1'b1;
    #(3 * PERIOD);
    check_outputs();
    clock_running = 1'b1;
    wait_for_edge(ready_cycles + 3);
    cycles(2);
    sleep_by_en(3);

    test_case = "end";
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

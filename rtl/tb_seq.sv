// Sequencer testbench

`timescale 1ns / 1ps

module tb_seq;

  localparam real PERIOD = 6250.0;
  localparam logic [11:0] RESET_PHASE = 12'b0111_0000_0011;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       range_in = 1'b1;
  logic       settle_in = 1'b0;
  logic       clock_on = 1'b0;
  logic [11:0] phase;

  integer errors = 0;
  integer unknowns = 0;
  integer checks = 0;

  seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .range_in(range_in),
    .settle_in(settle_in),
    .phase(phase)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // reference model of the phase table
  integer     model_c = 0;
  integer     model_release = 0;
  integer     model_periods = 2;
  logic [1:0] model_range = 2'b11;
  logic       model_rst = 1'b1;
  logic       model_shut = 1'b1;
  logic       model_rng = 1'b1;
  logic       model_held = 1'b1;
  logic       model_pull = 1'b1;
  logic [1:0] model_settle = 2'b00;

  function automatic logic in_window(input integer c, input integer first, input integer last);
    return (c >= first) && (c <= last);
  endfunction

  function automatic logic [11:0] expected_phase();
    logic [11:0] bits;
    if (model_held)
      return RESET_PHASE;
    bits[0] = in_window(model_c, 0, 15);
    bits[1] = model_shut;
    bits[2] = in_window(model_c, 3, 14);
    bits[3] = in_window(model_c, 19, 30);
    bits[4] = in_window(model_c, 16, 31);
    bits[5] = in_window(model_c, 0, 15);
    bits[6] = in_window(model_c, 17, 30);
    bits[7] = in_window(model_c, 1, 14);
    bits[8] = model_rst;
    bits[9] = model_rng;
    bits[10] = model_pull;
    bits[11] = model_settle[1];
    return bits;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_release = 0;
      model_held    = 1'b1;
      model_c       = 0;
      model_periods = 2;
      model_range   = 2'b11;
      model_rst     = 1'b1;
      model_shut    = 1'b1;
      model_rng     = 1'b1;
      model_pull    = 1'b1;
      model_settle  = 2'b00;
    end else if (model_release < 2) begin
      model_release = model_release + 1;
    end else begin
      logic was_rst;
      logic synced;
      was_rst     = model_rst;
      synced      = model_range[1];
      model_range = {model_range[0], range_in};
      model_settle = {model_settle[0], settle_in};
      model_held  = 1'b0;
      model_c     = (model_c + 1) % 32;
      if (model_c == 0) begin
        if (model_periods > 0)
          model_periods = model_periods - 1;
        if (synced != model_rng && model_periods == 0)
          model_periods = 1;
        model_rng = synced;
      end
      model_rst  = (model_periods > 0);
      model_shut = model_rst || was_rst;
      model_pull = (model_periods == 2);
    end
  end

  // compare once per clock, mid cycle
  task automatic compare(input string where);
    logic [11:0] want;
    checks = checks + 1;
    want = expected_phase();
    if (^phase === 1'bx) begin
      unknowns = unknowns + 1;
      $display("  unknown output %b at %0t (%s)", phase, $time, where);
    end
    if (phase !== want) begin
      errors = errors + 1;
      if (errors <= 20)
        $display("  mismatch at %0t, c = %0d (%s): got %b, want %b",
                 $time, model_c, where, phase, want);
    end
  endtask

  always @(negedge clk) compare("clock");

  // count rising edges apart from the model
  integer edge_count = 0;

  always @(posedge clk) edge_count = edge_count + 1;

  // count FAST transitions apart from the model
  integer fast_edges = 0;

  always @(phase[11]) fast_edges = fast_edges + 1;

  task automatic expect_equal(input string what, input integer got, input integer want);
    if (got !== want) begin
      errors = errors + 1;
      $display("  %s: got %0d, want %0d", what, got, want);
    end else begin
      $display("  %s = %0d", what, got);
    end
  endtask

  // wait for rising edges, then move to the quarter point
  task automatic run_edges(input integer count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // wait until the model counter reaches c after a rising edge
  task automatic run_to(input integer c);
    do run_edges(1); while (model_c != c || model_held);
  endtask

  // measure rst and shut widths in clocks
  task automatic measure_reset(input string what, input logic wait_rise,
                               input integer rst_want, input integer shut_want);
    integer start;
    integer rst_width;
    integer shut_width;
    if (wait_rise) begin
      @(posedge phase[8]);
      #1;
    end
    start = edge_count;
    @(negedge phase[8]);
    #1;
    rst_width = edge_count - start;
    @(negedge phase[1]);
    #1;
    shut_width = edge_count - start;
    expect_equal({what, " rst clocks"}, rst_width, rst_want);
    expect_equal({what, " shut clocks"}, shut_width, shut_want);
  endtask

  // measure the summing-node pull in clocks from reset release
  task automatic measure_pull(input string what, input integer pull_want);
    integer start;
    start = edge_count;
    @(negedge phase[10]);
    #1;
    expect_equal({what, " pull clocks"}, edge_count - start, pull_want);
  endtask

  // measure clocks until FAST reaches a level, giving up after 8
  task automatic measure_fast(input string what, input logic level, input integer clocks_want);
    integer start;
    start = edge_count;
    while (phase[11] !== level && edge_count - start <= 8)
      @(phase[11] or posedge clk);
    #1;
    expect_equal({what, " FAST clocks"}, edge_count - start, clocks_want);
  endtask

  // require FAST at a level with no transition since a count
  task automatic expect_fast(input string what, input integer edges_before, input logic level);
    expect_equal({what, " FAST transitions"}, fast_edges - edges_before, 0);
    if (phase[11] !== level) begin
      errors = errors + 1;
      $display("  %s: FAST is %b, want %b", what, phase[11], level);
    end
  endtask

  task automatic report(input string step);
    $display("%s done at %0t: %0d checks, %0d errors, %0d unknowns",
             step, $time, checks, errors, unknowns);
  endtask

  task automatic finish_run();
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  endtask

  // Stop a run that waits for an edge that never comes, and count it as an error, so
  // a missing edge fails here rather than as a time-out. The whole run is about 1500 clocks.
  initial begin
    #(3000 * PERIOD);
    errors = errors + 1;
    $display("  run stopped after 3000 clocks, waiting for an edge");
    finish_run();
  end

  initial begin
    integer fast_before;
    $timeformat(-6, 3, " us", 0);
    $display("reset test with the clock stopped");
    #10 rst_n = 1'b0;
    #90;
    if (^phase === 1'bx) begin
      unknowns = unknowns + 1;
      $display("  unknown output %b after reset", phase);
    end
    compare("reset, clock stopped");
    report("reset test");

    $display("power-up sequence, high range");
    clock_on = 1'b1;
    run_edges(3);
    rst_n = 1'b1;
    fork
      measure_reset("power-up", 1'b0, 66, 67);
      measure_pull("power-up", 34);
      run_edges(6 * 32);
    join
    report("power-up");

    $display("range change 1 to 0 in mid period");
    fork
      measure_reset("range 1 to 0", 1'b1, 32, 33);
      begin
        run_to(10);
        range_in = 1'b0;
        run_edges(3 * 32);
      end
    join
    if (phase[9] !== 1'b0) begin
      errors = errors + 1;
      $display("  rng did not follow RANGE low");
    end
    report("range 1 to 0");

    $display("range change 0 to 1 one clock before c = 0");
    fork
      measure_reset("range 0 to 1", 1'b1, 32, 33);
      begin
        run_to(31);
        range_in = 1'b1;
        run_edges(3 * 32);
      end
    join
    if (phase[9] !== 1'b1) begin
      errors = errors + 1;
      $display("  rng did not follow RANGE high");
    end
    report("range 0 to 1");

    $display("range change during the range reset");
    fork
      measure_reset("range change in reset", 1'b1, 64, 65);
      begin
        run_to(20);
        range_in = 1'b0;
        run_to(5);
        range_in = 1'b1;
        run_edges(3 * 32);
      end
    join
    report("range change in reset");

    $display("reset asserted in mid period");
    run_to(20);
    #(PERIOD / 8);
    rst_n = 1'b0;
    #10;
    compare("reset asserted");
    run_edges(5);
    range_in = 1'b0;
    rst_n = 1'b1;
    fork
      measure_reset("restart", 1'b0, 66, 67);
      measure_pull("restart", 34);
      run_edges(5 * 32);
    join
    if (phase[9] !== 1'b0) begin
      errors = errors + 1;
      $display("  rng did not load RANGE low in the power-up reset");
    end
    report("reset in mid period");

    $display("one-clock RANGE pulse away from c = 0");
    run_to(8);
    range_in = 1'b1;
    run_edges(1);
    range_in = 1'b0;
    run_edges(3 * 32);
    report("short range pulse");

    $display("SETTLE high in mid period, low one clock before c = 0");
    run_to(12);
    settle_in = 1'b1;
    measure_fast("SETTLE rise", 1'b1, 2);
    run_to(31);
    settle_in = 1'b0;
    measure_fast("SETTLE fall", 1'b0, 2);
    report("settle");

    $display("range change 0 to 1 with SETTLE low");
    fast_before = fast_edges;
    fork
      measure_reset("range 0 to 1, SETTLE low", 1'b1, 32, 33);
      begin
        run_to(10);
        range_in = 1'b1;
        run_edges(3 * 32);
      end
    join
    expect_fast("range 0 to 1, SETTLE low", fast_before, 1'b0);
    report("range 0 to 1, SETTLE low");

    $display("range change 1 to 0 with SETTLE high");
    run_to(4);
    settle_in = 1'b1;
    measure_fast("SETTLE rise", 1'b1, 2);
    fast_before = fast_edges;
    fork
      measure_reset("range 1 to 0, SETTLE high", 1'b1, 32, 33);
      begin
        run_to(31);
        range_in = 1'b0;
        run_edges(3 * 32);
      end
    join
    expect_fast("range 1 to 0, SETTLE high", fast_before, 1'b1);
    if (phase[9] !== 1'b0) begin
      errors = errors + 1;
      $display("  rng did not follow RANGE low with SETTLE high");
    end
    report("range 1 to 0, SETTLE high");

    $display("reset pulsed with SETTLE high");
    run_to(20);
    #(PERIOD / 8);
    rst_n = 1'b0;
    #10;
    compare("reset asserted, SETTLE high");
    if (phase[11] !== 1'b0) begin
      errors = errors + 1;
      $display("  FAST did not fall with the reset");
    end
    run_edges(5);
    fast_before = fast_edges;
    rst_n = 1'b1;
    fork
      measure_reset("restart, SETTLE high", 1'b0, 66, 67);
      measure_pull("restart, SETTLE high", 34);
      measure_fast("restart, SETTLE high", 1'b1, 4);
      run_edges(5 * 32);
    join
    expect_equal("restart, SETTLE high, FAST transitions", fast_edges - fast_before, 1);
    report("reset, SETTLE high");

    $display("reset pulsed with SETTLE low");
    settle_in = 1'b0;
    measure_fast("SETTLE fall", 1'b0, 2);
    run_to(7);
    rst_n = 1'b0;
    #10;
    compare("reset asserted, SETTLE low");
    run_edges(3);
    fast_before = fast_edges;
    rst_n = 1'b1;
    fork
      measure_reset("restart, SETTLE low", 1'b0, 66, 67);
      measure_pull("restart, SETTLE low", 34);
      run_edges(5 * 32);
    join
    expect_fast("restart, SETTLE low", fast_before, 1'b0);
    report("reset, SETTLE low");

    finish_run();
  end

endmodule

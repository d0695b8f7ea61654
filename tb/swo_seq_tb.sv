`timescale 1ns / 1ps

module swo_seq_tb;

  localparam int CORE_CYCLES = 1;
  localparam int READY_CYCLES = 4;
  localparam real PERIOD = 4.0;  // 250 MHz
  localparam real LAUNCH = 0.3;  // en moves this long after a clock edge
  localparam real SETTLE = 5.4;  // core_en to a settled LO, slowest extracted wake
  localparam real RESET_CHECK = 0.1;  // rst_n fall to the reset test
  localparam int OFFSETS = 6;  // points within the period where rst_n moves
  localparam int RANDOM_TRIALS = 300;
  localparam int DEFAULT_SEED = 1;
  localparam int EDGE_LIMIT = 7000;  // above the longest run any seed can draw

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic bias_en, core_en, bias_hold, ready;

  int cycle = 0;
  int bias_rise, core_rise, hold_rise, ready_rise;
  int bias_fall, core_fall, hold_fall, ready_fall;
  int run = 0;
  bit was_reset = 1'b0;
  int passed = 0, failed = 0, unknown_outputs = 0;
  int resets = 0;
  int first;
  int seed;
  int trials[4];  // short pulse, drop before ready, full wake, reset
  int pulse_lengths[1:READY_CYCLES];

  swo_seq #(
    .CORE_CYCLES(CORE_CYCLES),
    .READY_CYCLES(READY_CYCLES)
  ) dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .bias_en(bias_en),
    .core_en(core_en),
    .bias_hold(bias_hold),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // EDGE NUMBERS OF EVERY TRANSITION
  always @(posedge clk) cycle++;
  always @(posedge bias_en) bias_rise = cycle;
  always @(posedge core_en) core_rise = cycle;
  always @(posedge bias_hold) hold_rise = cycle;
  always @(posedge ready) ready_rise = cycle;
  always @(negedge bias_en) bias_fall = cycle;
  always @(negedge core_en) core_fall = cycle;
  always @(negedge bias_hold) hold_fall = cycle;
  always @(negedge ready) ready_fall = cycle;

  // ANALOG WAKE MODEL
  // The LO counts as settled once core_en has stayed high for SETTLE.
  logic settled = 1'b0;

  always begin
    wait (core_en === 1'b1);
    fork
      #(SETTLE) settled = 1'b1;
      wait (core_en !== 1'b1);
    join_any
    disable fork;
    wait (core_en !== 1'b1);
    settled = 1'b0;
  end

  always @(posedge ready) check(settled, "ready rose before the LO settled");

  // REFERENCE MODEL
  // run counts the edges in a row that saw en high and reset released.
  always @(posedge clk) run = (rst_n && en) ? run + 1 : 0;

  // Outputs are compared mid-cycle, away from every edge the bench drives.
  always @(negedge clk)
    if (was_reset) begin
      unknown_outputs += unknown_count();
      check({bias_en, core_en, bias_hold, ready} ===
               {run >= 1, run >= 1 + CORE_CYCLES, run >= 1 && run <= 1 + CORE_CYCLES,
                run >= 1 + READY_CYCLES},
             $sformatf("outputs %b%b%b%b after %0d enabled edges",
                       bias_en, core_en, bias_hold, ready, run));
      check(ready !== 1'b1 || settled, "ready high before the LO settled");
    end

  // RESET TEST
  // Every fall of rst_n, the first one from X included, must clear all four outputs at once.
  always @(negedge rst_n) begin
    run = 0;
    was_reset = 1'b1;
    resets++;
    #(RESET_CHECK);
    unknown_outputs += unknown_count();
    check({bias_en, core_en, bias_hold, ready} === 4'b0000,
           $sformatf("outputs %b%b%b%b under reset", bias_en, core_en, bias_hold, ready));
  end

  // Single bits are tested one at a time because Icarus 13 gives $isunknown of a
  // concatenation as 1.
  function automatic int unknown_count();
    logic [3:0] outputs = {bias_en, core_en, bias_hold, ready};
    int count = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %.1f ns, edge %0d: %s", $realtime, cycle, what);
    end
  endtask

  function automatic int pick(input int low, input int high);
    return $dist_uniform(seed, low, high);
  endfunction

  // Both edges are avoided, where the bench and the DUT would race.
  function automatic real offset(input int index);
    return LAUNCH + 0.7 * index;
  endfunction

  // Every step starts LAUNCH after an edge, where cycle is settled.
  task automatic after_edge(input int edge_number);
    while (cycle < edge_number) begin
      @(posedge clk);
      #(LAUNCH);
    end
  endtask

  task automatic clear_marks;
    bias_rise = -1;
    core_rise = -1;
    hold_rise = -1;
    ready_rise = -1;
    bias_fall = -1;
    core_fall = -1;
    hold_fall = -1;
    ready_fall = -1;
  endtask

  // Raise en now and return the edge that must set bias_en.
  task automatic raise_en(output int edge_one);
    clear_marks();
    en = 1'b1;
    edge_one = cycle + 1;
  endtask

  task automatic check_rises(input int edge_one, input string label);
    after_edge(edge_one + READY_CYCLES + 2);
    check(bias_rise == edge_one,
           $sformatf("%s: bias_en rose at edge %0d, not %0d", label, bias_rise, edge_one));
    check(core_rise == edge_one + CORE_CYCLES,
           $sformatf("%s: core_en rose at edge %0d, not %0d", label, core_rise,
                     edge_one + CORE_CYCLES));
    check(hold_rise == edge_one && hold_fall == edge_one + CORE_CYCLES + 1,
           $sformatf("%s: bias_hold high from edge %0d to %0d, not %0d to %0d", label,
                     hold_rise, hold_fall, edge_one, edge_one + CORE_CYCLES + 1));
    check(ready_rise == edge_one + READY_CYCLES,
           $sformatf("%s: ready rose at edge %0d, not %0d", label, ready_rise,
                     edge_one + READY_CYCLES));
  endtask

  task automatic drop_en(input string label);
    int edge_clear;
    clear_marks();
    en = 1'b0;
    edge_clear = cycle + 1;
    check(bias_en && core_en && ready, $sformatf("%s: outputs fell before the edge", label));
    after_edge(edge_clear + 1);
    check(bias_fall == edge_clear && core_fall == edge_clear && ready_fall == edge_clear,
           $sformatf("%s: falls at edges %0d %0d %0d, not %0d", label,
                     bias_fall, core_fall, ready_fall, edge_clear));
  endtask

  // en high for exactly length edges, then low for one to three.
  task automatic pulse(input int length);
    int edge_one;
    raise_en(edge_one);
    after_edge(edge_one + length - 1);
    en = 1'b0;
    after_edge(cycle + pick(1, 3));
  endtask

  // rst_n falls after phase enabled edges and is held across hold edges. With keep_en
  // set, en stays high through the release and the wake must run to ready again.
  task automatic reset_trial(input int phase, input int fall, input int rise, input int hold,
                             input bit keep_en);
    int edge_one;
    raise_en(edge_one);
    after_edge(edge_one + phase - 1);
    #(offset(fall) - LAUNCH) rst_n = 1'b0;
    after_edge(cycle + hold);
    en = keep_en;
    #(offset(rise) - LAUNCH) rst_n = 1'b1;
    after_edge(cycle + (keep_en ? READY_CYCLES + 2 : 1));
    en = 1'b0;
    after_edge(cycle + pick(1, 3));
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_SEED;
    $display("random seed %0d", seed);

    // POWER-UP RESET
    // The first reset lands between edges to prove the asynchronous clear from X.
    #1.0 rst_n = 1'b0;
    #0.1;
    check({bias_en, core_en, bias_hold, ready} === 4'b0000, "reset did not clear the outputs");
    after_edge(3);
    rst_n = 1'b1;
    after_edge(5);

    // WAKE
    raise_en(first);
    check_rises(first, "wake");
    after_edge(cycle + 10);
    check(bias_en && core_en && ready, "outputs did not hold while en stayed high");

    // EN LOW, THEN A RESTART
    drop_en("first drop");
    after_edge(cycle + 3);
    raise_en(first);
    check_rises(first, "restart");

    // EN LOW PART WAY
    // Dropping en after core_en and before ready must restart the count from zero.
    drop_en("second drop");
    raise_en(first);
    after_edge(first + CORE_CYCLES);
    check(core_en && !ready, "core_en not up alone before the early drop");
    en = 1'b0;
    after_edge(first + READY_CYCLES + 2);
    check(ready_rise == -1, "ready rose after en fell");
    check({bias_en, core_en, bias_hold, ready} === 4'b0000, "outputs not cleared by the early drop");
    raise_en(first);
    check_rises(first, "after the early drop");

    // ONE-CYCLE EN PULSE
    drop_en("third drop");
    raise_en(first);
    after_edge(first);
    en = 1'b0;
    after_edge(first + READY_CYCLES + 2);
    check(bias_rise == first && bias_fall == first + 1,
           $sformatf("pulse: bias_en high from edge %0d to %0d, not %0d to %0d",
                     bias_rise, bias_fall, first, first + 1));
    check(core_rise == -1 && ready_rise == -1, "pulse: core_en or ready rose");

    // RESET PART WAY
    // rst_n falls between edges, so the clear must come before the next edge.
    raise_en(first);
    after_edge(first + 2);
    #(PERIOD / 4) rst_n = 1'b0;
    #0.1;
    check({bias_en, core_en, bias_hold, ready} === 4'b0000, "rst_n did not clear at once");
    after_edge(cycle + 3);
    check({bias_en, core_en, bias_hold, ready} === 4'b0000, "outputs rose under reset");

    // Releasing rst_n with en high wakes from the next edge, as a fresh en would.
    clear_marks();
    rst_n = 1'b1;
    first = cycle + 1;
    check_rises(first, "reset release with en high");

    // RESET FULLY UP, RELEASE WITH EN LOW
    rst_n = 1'b0;
    en = 1'b0;
    #0.1;
    check({bias_en, core_en, bias_hold, ready} === 4'b0000, "rst_n did not clear the awake outputs");
    after_edge(cycle + 2);
    rst_n = 1'b1;
    after_edge(cycle + 3);
    check({bias_en, core_en, bias_hold, ready} === 4'b0000, "outputs rose with en low");
    raise_en(first);
    check_rises(first, "wake after reset");
    en = 1'b0;
    after_edge(cycle + 2);

    // RESET AT EVERY PHASE
    // rst_n falls after 0 to READY_CYCLES + 1 enabled edges, at every offset in the period.
    for (int phase = 0; phase <= READY_CYCLES + 1; phase++)
      for (int fall = 0; fall < OFFSETS; fall++)
        reset_trial(phase, fall, pick(0, OFFSETS - 1), pick(1, 3), pick(0, 1));

    // RANDOM EN AND RST_N
    repeat (RANDOM_TRIALS) begin
      int kind, length;
      kind = pick(0, 3);
      trials[kind]++;
      case (kind)
        0: begin
          length = pick(1, READY_CYCLES - 1);
          pulse_lengths[length]++;
          pulse(length);
        end
        1: pulse(READY_CYCLES);
        2: pulse(pick(READY_CYCLES + 1, READY_CYCLES + 6));
        default: reset_trial(pick(0, READY_CYCLES + 1), pick(0, OFFSETS - 1),
                             pick(0, OFFSETS - 1), pick(1, 3), pick(0, 1));
      endcase
    end
    $display("random trials: %0d short pulses, %0d drops before ready, %0d wakes, %0d resets",
             trials[0], trials[1], trials[2], trials[3]);
    for (int length = 1; length < READY_CYCLES; length++)
      check(pulse_lengths[length] > 0, $sformatf("no en pulse of %0d edges drawn", length));
    foreach (trials[kind])
      check(trials[kind] > 0, $sformatf("no random trial of kind %0d drawn", kind));

    after_edge(cycle + 2);
    $display("%0d resets over %0d edges", resets, cycle);
    check(unknown_outputs == 0, $sformatf("%0d output samples were X or Z", unknown_outputs));

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "swo_seq_tb failed");
    $finish;
  end

  // Bound the run by edges, so a hung sequence fails instead of running on. No counts
  // are printed, so a run cut short can never read as a pass.
  initial begin
    wait (cycle == EDGE_LIMIT);
    $display("TIMEOUT: still running at edge %0d", EDGE_LIMIT);
    $fatal(1, "swo_seq_tb timed out");
  end

endmodule

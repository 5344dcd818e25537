// Calibration FSM testbench

`timescale 1ns / 1ps

module pawgap_cal_tb;

  localparam int PERIOD = 1000;
  localparam int SYNC_EDGES = 3;
  localparam int DONE_EDGE = 50;
  localparam int HOLD_FILTER = 32;
  localparam logic [4:0] MID_CODE = 5'b10000;
  localparam logic [8:0] IDLE_OUTPUTS = {4'b0000, MID_CODE};
  localparam int MAX_MESSAGES = 40;
  localparam int CAPTURE_EDGES = 2;

  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       ready = 1'bx;
  logic       hold = 1'bx;
  logic       comp = 1'bx;
  logic [5:0] fuse = 6'bxxxxxx;
  logic [4:0] trim;
  logic [5:0] slope;
  logic       en;
  logic       az;
  logic       strobe;
  logic       done;
  logic [8:0] outputs;

  int offset = 0;
  int failures = 0;
  int checks = 0;
  int messages = 0;
  logic [14:0] unknown_bits = '0;
  bit   reset_seen = 1'b0;
  bit   held = 1'b0;
  bit   pulsed = 1'b0;
  logic [8:0] held_outputs;

  int run_edges = 0;
  int low_edges = 0;
  int hold_edges = 0;
  int done_edge = -1;
  int strobes = 0;
  int quiet_strobes = 0;
  int runs = 0;

  int release_edges = 0;
  int releases = 0;
  int fuse_changes = 0;
  logic [5:0] slope_model = 6'd0;
  logic [5:0] expected_slope;
  logic [5:0] late_code;
  bit   late_armed = 1'b0;

  int offsets[10] = '{0, 31, 16, 15, 1, 30, 11, 21, -4, 40};
  int phases[4] = '{150, 350, 620, 880};
  int pulse_edges[6] = '{1, 8, 17, 22, 33, 45};
  logic [5:0] fuse_codes[8] = '{6'b101100, 6'b010011, 6'b000001, 6'b100000,
                                6'b111110, 6'b011111, 6'b110101, 6'b001010};

  pawgap_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .ready  (ready),
    .hold   (hold),
    .comp   (comp),
    .fuse   (fuse),
    .trim   (trim),
    .slope  (slope),
    .en     (en),
    .az     (az),
    .strobe (strobe),
    .done   (done)
  );

  assign outputs = {done, strobe, az, en, trim};

  // Drive the 1 MHz clock
  always begin
    #(PERIOD / 2);
    if (clk_on) clk = ~clk;
  end

  // Model the core and comparator
  // A trim bit of 1 lowers va, and va > vb while the code is below offset + 0.5.
  // The comparator's set-reset latch resolves 5 ns after the strobe and holds.
  always @(posedge strobe) begin
    strobes++;
    #5 comp = (real'(trim) < real'(offset) + 0.5);
  end

  // Report a failed check
  task automatic fail(input string what);
    failures++;
    if (messages < MAX_MESSAGES)
      $display("FAIL at %0d ns: %s", $time, what);
    messages++;
  endtask

  // Record unknown output bits, all of them unless a range is given
  task automatic check_known(input string where, input int low = 0, input int high = 14);
    logic [14:0] observed;
    observed = {slope, outputs};
    checks++;
    for (int i = low; i <= high; i++) begin
      if ($isunknown(observed[i]) && !unknown_bits[i]) begin
        unknown_bits[i] = 1'b1;
        fail($sformatf("output bit %0d is %b %s", i, observed[i], where));
      end
    end
  endtask

  // Predict the code after k edges
  function automatic logic [4:0] model_code(input int k, input int level);
    logic [4:0] code;
    int start;
    code = MID_CODE;
    for (int b = 4; b >= 0; b--) begin
      start = 20 + 4 * (4 - b);
      if (k < start) return code;
      code[b] = 1'b1;
      if (k < start + 3) return code;
      code[b] = (real'(code) < real'(level) + 0.5);
    end
    return code;
  endfunction

  // Predict the outputs after k edges
  function automatic logic [8:0] model_outputs(input int k, input int level);
    logic en_model, az_model, strobe_model, done_model;
    en_model     = (k >= SYNC_EDGES) && (k < 40);
    az_model     = (k >= 16) && (k < 20);
    strobe_model = (k >= 20) && (k < 40) && ((k - 20) % 4 == 2);
    done_model   = (k >= DONE_EDGE);
    return {done_model, strobe_model, az_model, en_model, model_code(k, level)};
  endfunction

  function automatic int clamp_code(input int level);
    if (level < 0) return 0;
    if (level > 31) return 31;
    return level;
  endfunction

  // Count edges since release and since ready fell
  always @(posedge clk) begin
    if (rst_n === 1'b1 && ready === 1'b1) run_edges++;
    else run_edges = 0;
    if (ready === 1'b0) low_edges++;
    else low_edges = 0;
    if (hold === 1'b0) hold_edges++;
    else hold_edges = 0;
  end

  // Model the slope capture
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (release_edges == 0) releases++;
      if (release_edges < CAPTURE_EDGES) slope_model = fuse;
      release_edges++;
    end else begin
      release_edges = 0;
    end
  end

  always @(negedge rst_n) slope_model = 6'd0;

  // Change the fuses once the capture has closed
  // Each cycle puts either the complement of the captured code or the code with
  // one bit flipped on fuse, so a late load of any bit shows on slope.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && release_edges == 1 && late_armed) begin
      fuse = late_code;
      late_armed = 1'b0;
    end else if (rst_n === 1'b1 && release_edges >= CAPTURE_EDGES) begin
      if (fuse_changes % 2 == 0) fuse = ~slope_model;
      else fuse = slope_model ^ (6'b000001 << ((fuse_changes / 2) % 6));
      fuse_changes++;
    end
  end

  // Compare slope with the model between edges
  always @(negedge clk) begin
    if (rst_n !== 1'bx) begin
      checks++;
      if (slope !== slope_model)
        fail($sformatf("slope %b at edge %0d after the release, expected %b", slope, release_edges, slope_model));
    end
  end

  // Watch slope once the capture has closed
  always @(slope) begin
    if (rst_n === 1'b1 && release_edges > CAPTURE_EDGES)
      fail($sformatf("slope moved to %b at edge %0d after the release", slope, release_edges));
  end

  // Check the code captured at the last release
  task automatic check_slope(input string where);
    checks++;
    if (slope !== expected_slope)
      fail($sformatf("slope %b %s, expected the captured %b", slope, where, expected_slope));
  endtask

  // Compare with the model between edges
  always @(negedge clk) begin
    if (reset_seen) check_known("between edges");
    if (rst_n === 1'b0) begin
      checks++;
      if (outputs !== IDLE_OUTPUTS)
        fail($sformatf("outputs %b during reset, expected %b", outputs, IDLE_OUTPUTS));
    end else if (held && hold_edges > HOLD_FILTER + 1) begin
      held = 1'b0;
      checks++;
      if (outputs !== IDLE_OUTPUTS)
        fail($sformatf("outputs %b after %0d cycles of hold low, expected %b", outputs, hold_edges, IDLE_OUTPUTS));
    end else if (held) begin
      checks++;
      if (outputs !== held_outputs)
        fail($sformatf("outputs %b after done, expected the held %b", outputs, held_outputs));
    end else if (rst_n === 1'b1 && ready === 1'b0) begin
      if (low_edges >= SYNC_EDGES) begin
        checks++;
        if (outputs !== IDLE_OUTPUTS)
          fail($sformatf("outputs %b with ready low, expected %b", outputs, IDLE_OUTPUTS));
      end
    end else if (rst_n === 1'b1 && ready === 1'b1 && !(pulsed && run_edges < SYNC_EDGES)) begin
      checks++;
      if (outputs !== model_outputs(run_edges, offset))
        fail($sformatf("outputs %b at edge %0d of offset %0d, expected %b",
                       outputs, run_edges, offset, model_outputs(run_edges, offset)));
      if (done === 1'b1 && done_edge < 0) done_edge = run_edges;
    end
  end

  // Watch for strobes and code changes while ready is low
  always @(trim, strobe) begin
    if (held && rst_n === 1'b1 && hold_edges <= HOLD_FILTER + 1) begin
      checks++;
      if (strobe !== 1'b0 || trim !== held_outputs[4:0])
        fail($sformatf("strobe %b, code %0d after done, expected the held code %0d", strobe, trim, held_outputs[4:0]));
    end else if (rst_n === 1'b1 && ready === 1'b0 && low_edges >= SYNC_EDGES) begin
      checks++;
      if (strobe !== 1'b0) begin
        quiet_strobes++;
        fail("strobe while ready is low");
      end
      if (trim !== MID_CODE) fail($sformatf("code %0d while ready is low", trim));
    end
  end

  // Watch every output change for unknown bits
  // slope is cleared by rst_n itself and the FSM outputs by the synchronised reset,
  // a few delta cycles later, so each group is checked when it changes.
  always @(outputs) begin
    if (reset_seen) check_known("after a change", 0, 8);
  end

  always @(slope) begin
    if (reset_seen) check_known("after a change of slope", 9, 14);
  end

  // Wait for a number of clock edges, then move to a given phase of the cycle
  task automatic wait_edges(input int count, input int phase);
    repeat (count) @(posedge clk);
    #(phase);
  endtask

  // Release both inputs, run the search and check its result
  task automatic run_search(input int level, input int phase, input bit ready_last);
    int expected;
    offset = level;
    expected = clamp_code(level);
    if (ready_last) begin
      rst_n = 1'b1;
      wait_edges(3, phase);
      ready = 1'b1;
      hold = 1'b1;
    end else begin
      ready = 1'b1;
      hold = 1'b1;
      wait_edges(2, phase);
      rst_n = 1'b1;
    end
    done_edge = -1;
    strobes = 0;
    wait_edges(DONE_EDGE + 8, 200);
    runs++;
    checks++;
    if (done_edge != DONE_EDGE)
      fail($sformatf("offset %0d: done rose after %0d cycles", level, done_edge));
    checks++;
    if (trim !== expected[4:0] || done !== 1'b1)
      fail($sformatf("offset %0d: code %0d, done %b", level, trim, done));
    checks++;
    if (strobes != 5) fail($sformatf("offset %0d: %0d strobes", level, strobes));
    check_slope($sformatf("after the search of offset %0d", level));
    $display("run %0d: offset %0d, code %0d (expected %0d), done after %0d cycles, %0s release last, slope %b",
             runs, level, trim, expected, done_edge, ready_last ? "ready" : "rst_n", slope);
    held_outputs = outputs;
    held = 1'b1;
  endtask

  // Drop ready and hold for a number of cycles and check the return to code 16
  // After done, the restart waits for the hold filter.
  task automatic drop_ready(input int cycles, input int phase);
    int settle;
    settle = held ? HOLD_FILTER + 2 : SYNC_EDGES;
    ready = 1'b0;
    hold = 1'b0;
    wait_edges(settle, 100);
    checks++;
    if (outputs !== IDLE_OUTPUTS)
      fail($sformatf("outputs %b after ready fell, expected %b", outputs, IDLE_OUTPUTS));
    check_slope(held ? "after the restart by hold" : "after the restart by ready");
    wait_edges(cycles > settle ? cycles - settle : 0, phase);
  endtask

  // Drop the raw ready for one cycle before done and check a fresh search
  task automatic pulse_ready(input int level, input int edges);
    int expected;
    offset = level;
    expected = clamp_code(level);
    ready = 1'b1;
    hold = 1'b1;
    wait_edges(edges, 300);
    pulsed = 1'b1;
    ready = 1'b0;
    wait_edges(1, 300);
    ready = 1'b1;
    wait_edges(SYNC_EDGES, 100);
    pulsed = 1'b0;
    done_edge = -1;
    strobes = 0;
    wait_edges(DONE_EDGE + 8 - SYNC_EDGES, 200);
    runs++;
    checks++;
    if (done_edge != DONE_EDGE)
      fail($sformatf("ready low for one cycle at edge %0d: done rose after %0d cycles", edges, done_edge));
    checks++;
    if (trim !== expected[4:0] || done !== 1'b1 || strobes != 5)
      fail($sformatf("ready low for one cycle at edge %0d: code %0d, done %b, %0d strobes", edges, trim, done, strobes));
    check_slope($sformatf("after ready fell for one cycle at edge %0d", edges));
    $display("ready low for one cycle at edge %0d: restarted, code %0d (expected %0d), done after %0d cycles",
             edges, trim, expected, done_edge);
    held_outputs = outputs;
    held = 1'b1;
  endtask

  // Drop ready and hold after done for fewer cycles than the filter
  task automatic droop(input int cycles, input bit with_hold);
    logic [8:0] previous;
    previous = outputs;
    ready = 1'b0;
    if (with_hold) hold = 1'b0;
    wait_edges(cycles, 300);
    ready = 1'b1;
    hold = 1'b1;
    wait_edges(SYNC_EDGES + 2, 200);
    checks++;
    if (outputs !== previous || !held)
      fail($sformatf("droop of %0d cycles after done: outputs %b, expected %b", cycles, outputs, previous));
    check_slope($sformatf("after a droop of %0d cycles", cycles));
    $display("droop of %0d cycles after done (%0s): code %0d, done %b", cycles,
             with_hold ? "ready and hold low" : "ready low", trim, done);
  endtask

  // Pulse rst_n low, check the asynchronous return to code 16 and set the next fuse code
  task automatic pulse_reset(input int cycles, input int phase);
    held = 1'b0;
    rst_n = 1'b0;
    fuse = fuse_codes[releases % 8];
    expected_slope = fuse;
    #2;
    checks++;
    if (outputs !== IDLE_OUTPUTS)
      fail($sformatf("outputs %b 2 ns after rst_n fell, expected %b", outputs, IDLE_OUTPUTS));
    checks++;
    if (slope !== 6'd0)
      fail($sformatf("slope %b 2 ns after rst_n fell, expected 0", slope));
    wait_edges(cycles, phase);
  endtask

  // Cut a search after a number of edges with ready
  task automatic cut_with_ready(input int level, input int edges);
    offset = level;
    ready = 1'b1;
    hold = 1'b1;
    wait_edges(edges, 300);
    $display("cut: offset %0d, ready falls after %0d cycles with code %0d", level, edges, trim);
    drop_ready(20, 400);
  endtask

  initial begin
    // Apply reset with every input unknown
    $display("reset test: rst_n low, ready, comp and clock unknown or idle");
    #10 rst_n = 1'b0;
    reset_seen = 1'b1;
    #10 check_known("with rst_n low and the clock stopped");
    clk_on = 1'b1;
    wait_edges(5, 100);
    check_known("with rst_n low and the clock running");
    ready = 1'b0;
    hold = 1'b0;
    wait_edges(2, 300);
    fuse = fuse_codes[0];
    expected_slope = fuse;
    wait_edges(1, 300);
    rst_n = 1'b1;
    wait_edges(6, 250);
    check_known("with rst_n released and ready low");
    check_slope("with rst_n released and ready low");
    $display("reset test: %0d unknown output bits", $countones(unknown_bits));

    // Search every offset, alternating which input is released last
    for (int i = 0; i < 10; i++) begin
      if (i % 2 == 0) begin
        pulse_reset(4, phases[i % 4]);
        ready = 1'b0;
        hold = 1'b0;
        wait_edges(3, phases[(i + 1) % 4]);
      end else begin
        drop_ready(12, phases[i % 4]);
      end
      run_search(offsets[i], phases[(i + 2) % 4], i % 2 == 1);
    end

    // Cut searches with ready in settle, auto-zero and the bit trials
    drop_ready(12, 400);
    cut_with_ready(7, 8);
    cut_with_ready(7, 18);
    cut_with_ready(7, 30);
    cut_with_ready(7, 38);
    run_search(25, 450, 1'b1);

    // Droop and brown-out after done
    droop(15, 1'b0);
    droop(HOLD_FILTER - 1, 1'b1);
    drop_ready(HOLD_FILTER + 1, 500);
    $display("ready and hold low for %0d cycles after done: code %0d, done %b", HOLD_FILTER + 1, trim, done);
    run_search(3, 700, 1'b1);

    // Drop the raw ready for one cycle in every state before done
    foreach (pulse_edges[i]) begin
      drop_ready(HOLD_FILTER + 4, 300);
      pulse_ready(9, pulse_edges[i]);
    end

    // Pulse rst_n during the bit trials
    drop_ready(10, 200);
    offset = 19;
    ready = 1'b1;
    hold = 1'b1;
    wait_edges(25, 300);
    pulse_reset(3, 600);
    $display("rst_n pulsed in the trials: code %0d, done %b, slope %b", trim, done, slope);

    // Change fuse between the two capture edges, so the second edge sets the code
    late_code = ~fuse;
    late_armed = 1'b1;
    expected_slope = late_code;
    run_search(19, 550, 1'b0);

    // Check that the bench did its work
    checks++;
    if (runs != 19) fail($sformatf("%0d complete searches, expected 19", runs));
    checks++;
    if (releases != 7) fail($sformatf("%0d releases of rst_n, expected 7", releases));
    if (late_armed) fail("fuse never changed between the two capture edges");
    if (checks < 2000) fail($sformatf("only %0d checks ran", checks));
    $display("checks = %0d", checks);
    $display("strobes while ready was low = %0d", quiet_strobes);
    $display("releases of rst_n = %0d, fuse changes after the capture = %0d", releases, fuse_changes);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish(0);
  end

  // Stop a bench that hangs
  initial begin
    #(4000 * PERIOD);
    $display("bench did not finish in 4000 cycles");
    $fatal(1);
  end

endmodule

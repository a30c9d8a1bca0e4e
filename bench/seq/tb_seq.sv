// Self-checking testbench of the sequencer around the real-number model.
`timescale 1ns/1ps

module tb_seq;

  localparam real PERIOD = 100.0;
  localparam int PHASE_CLOCKS = 250;
  localparam int VALID_FROM = 125;
  localparam int RELEASE_CLOCKS_MAX = 3;   // posedges from rst_n rising to the first gap
  localparam int REQUEST_CLOCKS = 3;       // posedges a range request needs through its synchroniser
  localparam int DEMOD_CYCLES = 3;         // valid cycles demodulated in each range
  localparam int WATCHDOG_CLOCKS = 120000;
  localparam int MESSAGES_SHOWN = 5;       // printed messages in each category
  localparam real SENSITIVITY = 158e-9;    // plate current per mT, A
  localparam real FIELD_MT = 3.0;
  localparam real OFFSET_MT = 5.0;         // plate offset, larger than the field on purpose
  localparam real TOLERANCE = 0.02;

  // FAILURE CATEGORIES
  localparam int PHASE_TABLE = 0, DEADBAND = 1, CHOP = 2, VALID = 3, RANGE = 4, RESET = 5,
                 SERVO = 6, DEMOD = 7, COVERAGE = 8, CATEGORIES = 9;
  string category_name [CATEGORIES] = '{"phase table", "deadband", "chop", "valid window",
                                        "range retiming", "reset", "servo controls",
                                        "demodulated output", "coverage"};
  int failure_count [CATEGORIES];

  task automatic fail(input int category, input string message);
    failure_count[category]++;
    if (failure_count[category] <= MESSAGES_SHOWN)
      $display("FAIL %s at %0.1f ns: %s", category_name[category], $realtime, message);
  endtask

  // DESIGN UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       wide_req = 1'b0;
  logic [3:0] hi, lo, rp, rn;
  logic       chop, wide, servo_en, servo_fast, valid;
  real        isc1, isc2, isc3, isc4, vout;

  seq dut (
    .clk(clk), .rst_n(rst_n), .wide_req(wide_req),
    .hi(hi), .lo(lo), .rp(rp), .rn(rn),
    .chop(chop), .wide(wide), .servo_en(servo_en), .servo_fast(servo_fast), .valid(valid)
  );

  ladvane_model model (
    .hi(hi), .lo(lo), .rp(rp), .rn(rn),
    .chop(chop), .wide(wide), .servo_en(servo_en), .servo_fast(servo_fast),
    .isc1(isc1), .isc2(isc2), .isc3(isc3), .isc4(isc4),
    .vout(vout)
  );

  always #(PERIOD / 2) clk = ~clk;

  // The plate offset alternates in sign from phase to phase while the Hall current keeps its sign.
  initial begin
    isc1 = SENSITIVITY * (FIELD_MT + OFFSET_MT);
    isc2 = SENSITIVITY * (FIELD_MT - OFFSET_MT);
    isc3 = SENSITIVITY * (FIELD_MT + OFFSET_MT);
    isc4 = SENSITIVITY * (FIELD_MT - OFFSET_MT);
  end

  int fast_cycles;
  initial fast_cycles = dut.FAST_CYCLES;

  // PHASE TABLE
  // {hi, lo, rp, rn} of phases 1 to 4, and their chop states
  logic [15:0] table_selects [1:4] = '{16'b0001_0100_0010_1000, 16'b0010_1000_0001_0100,
                                       16'b0100_0001_1000_0010, 16'b1000_0010_0100_0001};
  logic        table_chop [1:4] = '{1'b0, 1'b1, 1'b0, 1'b1};

  logic [15:0] selects;
  assign selects = {hi, lo, rp, rn};

  function automatic int phase_of(input logic [15:0] value);
    for (int k = 1; k <= 4; k++)
      if (value === table_selects[k]) return k;
    return 0;
  endfunction

  // EDGE TIMES
  realtime last_fall = 0.0;
  int      request_age = 0;              // posedges since wide_req last changed

  always @(posedge clk) request_age++;
  always @(negedge clk) last_fall = $realtime;
  always @(wide_req) request_age = 0;

  // REFERENCE SEQUENCE
  bit   running = 0;                     // locked to the first gap after release
  int   release_clocks = 0;
  int   ref_count, ref_phase;            // 0 to 249, 1 to 4
  int   ref_cycle;                       // cycle since the last restart, from 1
  logic last_wide;
  event cycle_start;

  task automatic expect_idle(input string when);
    if (selects !== '0) fail(RESET, $sformatf("selects %b %s", selects, when));
    if (chop !== 1'b0) fail(RESET, $sformatf("chop %b %s", chop, when));
    if (servo_en !== 1'b0) fail(RESET, $sformatf("servo_en %b %s", servo_en, when));
    if (servo_fast !== 1'b0) fail(RESET, $sformatf("servo_fast %b %s", servo_fast, when));
    if (valid !== 1'b0) fail(RESET, $sformatf("valid %b %s", valid, when));
  endtask

  task automatic expect_running();
    logic [15:0] want;
    logic        want_fast, want_valid;

    want = (ref_count == 0) ? 16'b0 : table_selects[ref_phase];
    if (selects !== want)
      fail(PHASE_TABLE, $sformatf("phase %0d count %0d selects %b, expected %b", ref_phase, ref_count, selects, want));
    if (ref_count != 0 && chop !== table_chop[ref_phase])
      fail(CHOP, $sformatf("phase %0d count %0d chop %b", ref_phase, ref_count, chop));
    if (servo_en !== 1'b1) fail(SERVO, $sformatf("servo_en %b in cycle %0d", servo_en, ref_cycle));

    want_fast = (ref_cycle <= fast_cycles);
    if (servo_fast !== want_fast)
      fail(SERVO, $sformatf("servo_fast %b in cycle %0d after restart", servo_fast, ref_cycle));

    want_valid = (ref_cycle > fast_cycles + 1) && (ref_count >= VALID_FROM);
    if (valid !== want_valid)
      fail(VALID, $sformatf("valid %b in cycle %0d phase %0d count %0d", valid, ref_cycle, ref_phase, ref_count));
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1) begin
      running = 0;
      release_clocks = 0;
      expect_idle("in reset");
      if (request_age >= REQUEST_CLOCKS && wide !== wide_req)
        fail(RANGE, $sformatf("wide %b does not follow wide_req %b in reset", wide, wide_req));
    end else if (!running) begin
      release_clocks++;
      if (servo_en === 1'b1) begin
        running = 1;
        ref_count = 0;
        ref_phase = 1;
        ref_cycle = 1;
        if (request_age >= REQUEST_CLOCKS && wide !== wide_req)
          fail(RANGE, $sformatf("wide %b at the first gap, wide_req %b", wide, wide_req));
        expect_running();
        -> cycle_start;
      end else begin
        expect_idle("before the first gap");
        if (release_clocks > RELEASE_CLOCKS_MAX)
          fail(RESET, $sformatf("no gap %0d clocks after release", release_clocks));
      end
    end else begin
      ref_count++;
      if (ref_count == PHASE_CLOCKS) begin
        ref_count = 0;
        ref_phase = ref_phase % 4 + 1;
      end

      if (ref_count == 0 && ref_phase == 1) begin
        ref_cycle++;
        if (request_age >= REQUEST_CLOCKS && wide !== wide_req)
          fail(RANGE, $sformatf("wide %b at a cycle boundary, wide_req %b", wide, wide_req));
        if (wide !== last_wide) ref_cycle = 1;
        -> cycle_start;
      end else if (wide !== last_wide) begin
        fail(RANGE, $sformatf("wide changed in phase %0d count %0d", ref_phase, ref_count));
      end
      expect_running();
    end
    last_wide = wide;
  end

  // Chop is judged mid-clock too, where it already shows the new phase during the gap.
  always @(negedge clk) begin
    #1;
    if (running && rst_n === 1'b1 && chop !== table_chop[ref_phase])
      fail(CHOP, $sformatf("phase %0d count %0d chop %b mid-clock", ref_phase, ref_count, chop));
  end

  // DEADBAND MONITOR
  logic [15:0] last_selects = '0;
  int          last_phase = 0;           // 0 after reset
  realtime     gap_start = 0.0;

  always @(selects) begin
    if (rst_n === 1'b1 && !$isunknown(selects)) begin
      if (selects == '0) begin
        gap_start = $realtime;
      end else if (last_selects != '0) begin
        fail(DEADBAND, $sformatf("selects %b followed %b with no gap", selects, last_selects));
      end else if (phase_of(selects) == 0) begin
        fail(PHASE_TABLE, $sformatf("selects %b match no phase", selects));
      end else begin
        if (phase_of(selects) != last_phase % 4 + 1)
          fail(PHASE_TABLE, $sformatf("phase %0d followed phase %0d", phase_of(selects), last_phase));
        if (last_phase != 0 && $realtime - gap_start != PERIOD)
          fail(DEADBAND, $sformatf("gap of %0.1f ns", $realtime - gap_start));
        last_phase = phase_of(selects);
      end
    end
    if (rst_n !== 1'b1) last_phase = 0;
    last_selects = selects;
  end

  // CHOP MONITOR
  always @(chop) begin
    if (rst_n === 1'b1 && running) begin
      if (clk !== 1'b0 || last_fall != $realtime)
        fail(CHOP, "chop moved off a falling edge");
      if (selects !== '0)
        fail(CHOP, $sformatf("chop moved with selects %b", selects));
      if ($realtime - gap_start != PERIOD / 2)
        fail(CHOP, $sformatf("chop moved %0.1f ns into the gap", $realtime - gap_start));
    end
  end

  // DEMODULATION
  real sum_vout = 0.0;
  int  samples = 0;
  int  demod_cycles [2] = '{0, 0};      // by range, wide = 0 and 1
  logic sample_wide;

  always @(negedge clk) begin
    #1;
    if (valid === 1'b1) begin
      sum_vout += vout;
      samples++;
      sample_wide = wide;
    end
  end

  always @(negedge rst_n) begin
    sum_vout = 0.0;
    samples = 0;
  end

  always @(cycle_start) begin
    real rfb, expected, mean;
    if (samples > 0) begin
      rfb = (sample_wide === 1'b1) ? 25e3 : 125e3;
      expected = 2.0 * rfb * SENSITIVITY * FIELD_MT;
      mean = sum_vout / samples;
      $display("demodulated output %0.6f V against %0.6f V, range %s, %0d samples",
               mean, expected, sample_wide ? "25 mT" : "5 mT", samples);
      if (samples != 4 * (PHASE_CLOCKS - VALID_FROM))
        fail(VALID, $sformatf("%0d valid samples in a cycle", samples));
      if (mean < expected * (1.0 - TOLERANCE) || mean > expected * (1.0 + TOLERANCE))
        fail(DEMOD, $sformatf("mean %0.6f V, expected %0.6f V", mean, expected));
      if (sample_wide === 1'b1) demod_cycles[1]++;
      else demod_cycles[0]++;
    end
    sum_vout = 0.0;
    samples = 0;
  end

  // UNKNOWN OUTPUTS
  logic [20:0] outputs;
  logic [20:0] unknown_seen = '0;
  bit          watch_unknown = 0;

  assign outputs = {hi, lo, rp, rn, chop, wide, servo_en, servo_fast, valid};

  always @(negedge clk)
    if (watch_unknown)
      for (int i = 0; i < 21; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;

  // SCENARIO
  task automatic wait_cycles(input int n);
    repeat (n) @(cycle_start);
  endtask

  task automatic assert_reset(input real delay);
    #(delay) rst_n = 1'b0;
    #1 expect_idle("1 ns after rst_n fell");
  endtask

  initial begin
    // reset from time zero, then released between clock edges
    assert_reset(1.0);
    repeat (4) @(posedge clk);
    watch_unknown = 1;
    repeat (16) @(posedge clk);
    #37.3 rst_n = 1'b1;

    // 5 mT range from reset
    wait_cycles(fast_cycles + 2 + DEMOD_CYCLES);

    // 25 mT range, requested during phase 2
    repeat (380) @(posedge clk);
    #23.7 wide_req = 1'b1;
    wait_cycles(fast_cycles + 2 + DEMOD_CYCLES);

    // a request withdrawn before the boundary is never applied
    repeat (300) @(posedge clk);
    #11.1 wide_req = 1'b0;
    repeat (400) @(posedge clk);
    #61.5 wide_req = 1'b1;
    wait_cycles(2);

    // reset during phase 4, with chop high, and the range changed while it is held
    repeat (860) @(posedge clk);
    assert_reset(41.9);
    repeat (3) @(posedge clk);
    #5.0 wide_req = 1'b0;
    repeat (8) @(posedge clk);
    #77.7 rst_n = 1'b1;
    wait_cycles(fast_cycles + 2 + DEMOD_CYCLES);
    finish();
  end

  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    fail(COVERAGE, "scenario did not finish");
    finish();
  end

  // SUMMARY
  task automatic finish();
    int total, unknown;
    #1;
    if (demod_cycles[0] < 2 * DEMOD_CYCLES)
      fail(COVERAGE, $sformatf("%0d demodulated cycles in the 5 mT range", demod_cycles[0]));
    if (demod_cycles[1] < DEMOD_CYCLES)
      fail(COVERAGE, $sformatf("%0d demodulated cycles in the 25 mT range", demod_cycles[1]));

    total = 0;
    for (int c = 0; c < CATEGORIES; c++) begin
      $display("%s: %0d failures", category_name[c], failure_count[c]);
      total += failure_count[c];
    end
    unknown = $countones(unknown_seen);
    if (unknown != 0) $display("unknown output bits %b", unknown_seen);
    $display("SEQ SUMMARY failures %0d unknown_outputs %0d", total, unknown);
    $finish;
  endtask

endmodule

`timescale 1ns / 1ps

// Reset test of the calibration logic from unknown and random register states
module lfwake_cal_reset_tb;

  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;
  localparam int RANDOM_STARTS = 8;
  localparam int EDGES_AFTER_RELEASE = 30;

  logic clk = 1'b0;
  logic en;
  logic bias_ok;
  logic cmp = 1'b0;
  logic cal_bypass = 1'b0;
  logic [5:0] trim;
  logic cal;
  logic thr_en;
  logic hyst_en;
  logic ready;

  lfwake_cal dut (
      .clk(clk),
      .en(en),
      .bias_ok(bias_ok),
      .cmp(cmp),
      .cal_bypass(cal_bypass),
      .trim(trim),
      .cal(cal),
      .thr_en(thr_en),
      .hyst_en(hyst_en),
      .ready(ready)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  int unknowns = 0;
  int checks = 0;
  int seed;

  // every output bit that is not 0 or 1
  function automatic int unknown_bits();
    logic [9:0] outputs;
    int count;
    outputs = {trim, cal, thr_en, hyst_en, ready};
    count = 0;
    for (int index = 0; index < 10; index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs(input string start, input string where, inout int start_unknowns);
    int count;
    count = unknown_bits();
    checks++;
    if (count != 0) begin
      start_unknowns += count;
      $display("  %s: %0d unknown output bits %s (trim %b cal %b thr_en %b hyst_en %b ready %b)",
               start, count, where, trim, cal, thr_en, hyst_en, ready);
    end
  endtask

  // random bits in every register, the search state among its four values
  task automatic deposit_random_state();
    case ($random(seed) & 3)
      0: dut.state = dut.WAIT;
      1: dut.state = dut.SEARCH;
      2: dut.state = dut.SETTLE;
      default: dut.state = dut.DONE;
    endcase
    dut.reset_sync = $random(seed);
    dut.cmp_sampled = $random(seed);
    dut.count = $random(seed);
    dut.phase = $random(seed);
    dut.bit_mask = $random(seed);
    dut.trim = $random(seed);
    dut.cal = $random(seed);
    dut.thr_en = $random(seed);
    dut.hyst_en = $random(seed);
    dut.ready = $random(seed);
  endtask

  // unknowns in every register that can take them; the enumerated state is unknown only
  // from time zero
  task automatic deposit_unknown_state();
    force dut.reset_sync = 'x;
    force dut.cmp_sampled = 'x;
    force dut.count = 'x;
    force dut.phase = 'x;
    force dut.bit_mask = 'x;
    force dut.trim = 'x;
    force dut.cal = 'x;
    force dut.thr_en = 'x;
    force dut.hyst_en = 'x;
    force dut.ready = 'x;
    #1;
    release dut.reset_sync;
    release dut.cmp_sampled;
    release dut.count;
    release dut.phase;
    release dut.bit_mask;
    release dut.trim;
    release dut.cal;
    release dut.thr_en;
    release dut.hyst_en;
    release dut.ready;
  endtask

  // Reset by EN or BIAS_OK falling, outputs checked at once, over two edges in reset and
  // after each edge from the release on, with CMP toggling so that the search runs.
  task automatic reset_and_release(input string start, input bit by_bias, inout int start_unknowns);
    #(CLOCK_PERIOD * 0.3);
    if (by_bias) bias_ok = 1'b0;
    else en = 1'b0;
    #(CLOCK_PERIOD * 0.05);
    check_outputs(start, "at once in reset", start_unknowns);
    repeat (2) begin
      @(posedge clk);
      #1;
      check_outputs(start, "at an edge in reset", start_unknowns);
    end
    #(CLOCK_PERIOD * 0.3);
    en = 1'b1;
    bias_ok = 1'b1;
    for (int edge_count = 1; edge_count <= EDGES_AFTER_RELEASE; edge_count++) begin
      @(posedge clk);
      #1;
      check_outputs(start, $sformatf("at edge %0d after release", edge_count), start_unknowns);
      cmp = $random(seed);
    end
  endtask

  function automatic string reset_name(input bit by_bias);
    if (by_bias) return "BIAS_OK";
    return "EN";
  endfunction

  task automatic report_start(input string start, input int start_unknowns);
    unknowns += start_unknowns;
    $display("start %s: %0d unknown output bits after reset", start, start_unknowns);
  endtask

  initial begin
    int start_unknowns;
    seed = 20261;

    // power-up: every register and EN unknown, then EN falls
    start_unknowns = 0;
    en = 1'bx;
    bias_ok = 1'b1;
    #(CLOCK_PERIOD * 1.2);
    reset_and_release("unknown at power-up, EN from unknown to low", 0, start_unknowns);
    report_start("unknown at power-up, EN from unknown to low", start_unknowns);

    // unknown registers while running, reset by EN and by BIAS_OK
    for (int by_bias = 0; by_bias <= 1; by_bias++) begin
      string start;
      start = {"unknown registers, ", reset_name(by_bias), " low"};
      start_unknowns = 0;
      deposit_unknown_state();
      reset_and_release(start, by_bias, start_unknowns);
      report_start(start, start_unknowns);
    end

    // random register states, fixed seeds
    for (int start_index = 0; start_index < RANDOM_STARTS; start_index++) begin
      string start;
      seed = 1000 + start_index;
      start = {$sformatf("random state seed %0d, ", seed), reset_name(start_index % 2), " low"};
      start_unknowns = 0;
      @(negedge clk);
      deposit_random_state();
      reset_and_release(start, start_index % 2, start_unknowns);
      report_start(start, start_unknowns);
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

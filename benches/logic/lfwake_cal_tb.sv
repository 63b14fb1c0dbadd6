`timescale 1ns / 1ps

// Self-checking bench of the calibration logic around a behavioural model of the analog side
module lfwake_cal_tb;

  // clock and model
  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;
  localparam real STEP = 100.0;
  localparam real TAU = 1.0e9 / (2.0 * 3.14159265358979 * 25.0e3);
  localparam int MID_SCALE = 32;
  localparam int LAST_CODE = 63;
  localparam real UNITS_PER_CODE = 2.0;

  // planned timing, in clock edges counted from the release of EN and BIAS_OK; the trials of
  // bits 4 and 3, which move the code by 16 and 8, take four cycles, the others three
  localparam int SYNCHRONISER_EDGES = 2;
  localparam int WAIT_CYCLES = 2;
  localparam int BITS = 6;
  localparam int SEARCH_CYCLES = 3 + 4 + 4 + 3 + 3 + 3;
  localparam int SETTLE_CYCLES = 3;
  localparam int CAL_EDGE = SYNCHRONISER_EDGES + 1;
  localparam int FIRST_TRIAL_EDGE = CAL_EDGE + WAIT_CYCLES - 1;
  localparam int THRESHOLD_EDGE = FIRST_TRIAL_EDGE + SEARCH_CYCLES;
  localparam int READY_EDGE = THRESHOLD_EDGE + SETTLE_CYCLES;
  localparam int BYPASS_THRESHOLD_EDGE = FIRST_TRIAL_EDGE;
  localparam int BYPASS_READY_EDGE = BYPASS_THRESHOLD_EDGE + SETTLE_CYCLES;
  localparam int HOLD_EDGES = 6;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic bias_ok = 1'b0;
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

  // Analog side: the DAC's correction opposes the offset, the residue passes the filter's two
  // poles, and CMP is its sign. CMP high means the correction is still too small, which the
  // search reads as "keep the trial bit".
  real offset = 0.0;
  real first_pole = 0.0;
  real second_pole = 0.0;
  real pole_factor;

  function automatic real correction(input int code);
    return UNITS_PER_CODE * (code - MID_SCALE);
  endfunction

  initial pole_factor = 1.0 - $exp(-STEP / TAU);

  always #(STEP) begin
    first_pole = first_pole + (offset - correction(trim) - first_pole) * pole_factor;
    second_pole = second_pole + (first_pole - second_pole) * pole_factor;
    cmp = second_pole > 0.0;
  end

  function automatic int cycles_of_bit(input int bit_index);
    return (bit_index == 4 || bit_index == 3) ? 4 : 3;
  endfunction

  // edges, counted from FIRST_TRIAL_EDGE, at which a decision may change the code
  function automatic bit decision_edge(input int since_first_trial);
    int edge_at;
    edge_at = 0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
      edge_at += cycles_of_bit(bit_index);
      if (since_first_trial == edge_at) return 1;
    end
    return 0;
  endfunction

  // ideal search on the same correction
  function automatic int ideal_code(input real case_offset);
    int code;
    int trial;
    code = 0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      if (case_offset - correction(trial) > 0.0) code = trial;
    end
    return code;
  endfunction

  // Away from a decision level the search must find the ideal code itself: the filter leaves
  // under 0.1% of a trial step after two cycles (0.03 units at most), far below this margin.
  localparam real EXACT_MARGIN = 0.25;

  function automatic real level_distance(input real case_offset);
    real distance;
    distance = 1.0e9;
    for (int code = 0; code <= LAST_CODE; code++)
      if ($abs(case_offset - correction(code)) < distance)
        distance = $abs(case_offset - correction(code));
    return distance;
  endfunction

  task automatic check_code(input int final_code, input real case_offset, inout int case_failures);
    int ideal;
    ideal = ideal_code(case_offset);
    check(final_code >= ideal - 1 && final_code <= ideal + 1,
          $sformatf("code %0d within one step of the ideal %0d", final_code, ideal), case_failures);
    if (level_distance(case_offset) >= EXACT_MARGIN)
      check(final_code == ideal, $sformatf("code %0d equal to the ideal %0d away from a decision level",
                                           final_code, ideal), case_failures);
  endtask

  int failures = 0;
  int cases = 0;

  task automatic check(input bit condition, input string what, inout int case_failures);
    if (!condition) begin
      case_failures++;
      $display("  failed: %s", what);
    end
  endtask

  // outputs of a logic in reset
  task automatic check_reset_outputs(input string where, inout int case_failures);
    check(trim === 6'd0 && cal === 1'b0 && thr_en === 1'b0 && hyst_en === 1'b0 && ready === 1'b0,
          $sformatf("outputs low %s (trim %b cal %b thr_en %b hyst_en %b ready %b)", where, trim,
                    cal, thr_en, hyst_en, ready), case_failures);
  endtask

  // Releases EN and BIAS_OK between two edges and follows a whole calibration edge by edge:
  // each output against the planned timing, the trim code changing only at a decision, and
  // the final code against the ideal search. Returns the READY edge and the final code.
  task automatic follow_calibration(input bit bypass, input int stop_edge, inout int case_failures,
                                    output int ready_at, output int final_code);
    int edge_count;
    int threshold_at;
    int ready_edge;
    logic [5:0] previous_trim;
    bit trim_moved_off_decision;
    bit cal_wrong;
    bit threshold_wrong;
    bit ready_wrong;
    bit hysteresis_wrong;

    threshold_at = bypass ? BYPASS_THRESHOLD_EDGE : THRESHOLD_EDGE;
    ready_edge = bypass ? BYPASS_READY_EDGE : READY_EDGE;
    ready_at = -1;
    trim_moved_off_decision = 0;
    cal_wrong = 0;
    threshold_wrong = 0;
    ready_wrong = 0;
    hysteresis_wrong = 0;

    @(negedge clk);
    #(CLOCK_PERIOD * 0.13);
    en = 1'b1;
    #(CLOCK_PERIOD * 0.11);
    bias_ok = 1'b1;
    previous_trim = trim;

    for (edge_count = 1; edge_count <= stop_edge; edge_count++) begin
      @(posedge clk);
      #1;
      if ((cal === 1'b1) !== (edge_count >= CAL_EDGE && edge_count < threshold_at)) cal_wrong = 1;
      if ((thr_en === 1'b1) !== (edge_count >= threshold_at)) threshold_wrong = 1;
      if ((ready === 1'b1) !== (edge_count >= ready_edge)) ready_wrong = 1;
      if ((hyst_en === 1'b1) !== (edge_count >= ready_edge)) hysteresis_wrong = 1;
      if (ready === 1'b1 && ready_at < 0) ready_at = edge_count;
      if (edge_count < CAL_EDGE) begin
        if (trim !== 6'd0) trim_moved_off_decision = 1;
      end else if (edge_count < FIRST_TRIAL_EDGE || bypass) begin
        if (trim !== 6'(MID_SCALE)) trim_moved_off_decision = 1;
      end else if (trim !== previous_trim) begin
        if (edge_count > threshold_at || !decision_edge(edge_count - FIRST_TRIAL_EDGE))
          trim_moved_off_decision = 1;
      end
      previous_trim = trim;
    end

    check(!cal_wrong, $sformatf("CAL high from edge %0d to edge %0d", CAL_EDGE, threshold_at),
          case_failures);
    check(!threshold_wrong, $sformatf("THR_EN from edge %0d", threshold_at), case_failures);
    if (stop_edge >= ready_edge) begin
      check(ready_at == ready_edge, $sformatf("READY at edge %0d, seen %0d", ready_edge, ready_at),
            case_failures);
    end
    check(!ready_wrong, "READY steady once high and low before", case_failures);
    check(!hysteresis_wrong, $sformatf("HYST_EN with READY at edge %0d", ready_edge),
          case_failures);
    check(!trim_moved_off_decision, "trim code changes only at decision edges", case_failures);
    check(^trim !== 1'bx, "trim code known", case_failures);
    final_code = int'(trim);
  endtask

  task automatic enter_reset();
    en = 1'b0;
    bias_ok = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  task automatic report_case(input string name, input int case_failures, input string detail);
    cases++;
    failures += case_failures;
    $display("case %s: %s: %s", name, detail, case_failures == 0 ? "pass" : "FAIL");
  endtask

  // offsets across the range and beyond both ends
  task automatic search_case(input real case_offset);
    int case_failures;
    int ready_at;
    int final_code;
    int ideal;
    case_failures = 0;
    enter_reset();
    check_reset_outputs("in reset", case_failures);
    offset = case_offset;
    follow_calibration(0, READY_EDGE + HOLD_EDGES, case_failures, ready_at, final_code);
    ideal = ideal_code(case_offset);
    check_code(final_code, case_offset, case_failures);
    report_case($sformatf("offset %+.1f units", case_offset), case_failures,
                $sformatf("code %0d, ideal %0d, READY at edge %0d", final_code, ideal, ready_at));
  endtask

  // EN or BIAS_OK dropped in mid-search, then a fresh search on another offset
  task automatic dropped_case(input string input_name, input real first_offset,
                              input real second_offset);
    int case_failures;
    int ready_at;
    int final_code;
    int ideal;
    case_failures = 0;
    enter_reset();
    offset = first_offset;
    follow_calibration(0, FIRST_TRIAL_EDGE + cycles_of_bit(5) + cycles_of_bit(4) + 1, case_failures, ready_at,
                       final_code);
    #(CLOCK_PERIOD * 0.4);
    if (input_name == "EN") en = 1'b0;
    else bias_ok = 1'b0;
    #(CLOCK_PERIOD * 0.05);
    check_reset_outputs($sformatf("at once after %s fell", input_name), case_failures);
    repeat (2) @(posedge clk);
    #1;
    check_reset_outputs($sformatf("two edges after %s fell", input_name), case_failures);
    en = 1'b0;
    bias_ok = 1'b0;
    offset = second_offset;
    follow_calibration(0, READY_EDGE + HOLD_EDGES, case_failures, ready_at, final_code);
    ideal = ideal_code(second_offset);
    check_code(final_code, second_offset, case_failures);
    report_case($sformatf("%s dropped in mid-search", input_name), case_failures,
                $sformatf("offset %+.1f then %+.1f units, code %0d, ideal %0d, READY at edge %0d",
                          first_offset, second_offset, final_code, ideal, ready_at));
  endtask

  // CAL_BYPASS: mid-scale, no search
  task automatic bypass_case(input real case_offset);
    int case_failures;
    int ready_at;
    int final_code;
    case_failures = 0;
    enter_reset();
    cal_bypass = 1'b1;
    offset = case_offset;
    follow_calibration(1, BYPASS_READY_EDGE + HOLD_EDGES, case_failures, ready_at, final_code);
    check(final_code == MID_SCALE, $sformatf("code %0d at mid-scale", final_code), case_failures);
    cal_bypass = 1'b0;
    report_case($sformatf("CAL_BYPASS, offset %+.1f units", case_offset), case_failures,
                $sformatf("code %0d, READY at edge %0d", final_code, ready_at));
  endtask

  initial begin
    for (int tenth = -680; tenth <= 680; tenth++) search_case(tenth / 10.0);
    dropped_case("EN", 40.3, -27.7);
    dropped_case("EN", -51.1, 12.2);
    dropped_case("BIAS_OK", 40.3, -27.7);
    dropped_case("BIAS_OK", -51.1, 12.2);
    bypass_case(-9.3);
    bypass_case(17.8);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

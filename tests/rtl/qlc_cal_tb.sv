// ------------------------------------------------------------------------------
// qlc_cal_tb.sv      self-checking bench of the calibration controller
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module qlc_cal_tb;

  // ---------------------------------------------------------------- settings
  localparam real REF_PERIOD_NS = 31.25;
  localparam real ALIVE_FALL_NS = 400.0;
  localparam real ALIVE_RISE_NS = 150.0;
  localparam int  CYCLE_LIMIT   = 9600;
  localparam int  WAIT_LIMIT    = 20000;
  localparam int  REPORT_LIMIT  = 50;
  localparam real COUNT_SLACK   = 2.0;

  typedef enum int {REF_RUNNING, REF_HIGH, REF_LOW} ref_mode_t;
  typedef enum int {ENDED_DONE, ENDED_FAIL, ENDED_NEVER} ending_t;
  typedef enum int {STOP_REF_HIGH, STOP_REF_LOW, STOP_DIV, PULSE_RESET, DROP_CAL} disruption_t;

  // ---------------------------------------------------------------- bench signals
  logic       refclk;
  logic       rst_n;
  logic       cal;
  logic       code_sel;
  logic       ref_alive;
  logic [4:0] fcode_pin;
  logic [3:0] qcode_pin;
  logic       div_clk;
  logic [4:0] fcode;
  logic [3:0] qcode;
  logic       cal_done;
  logic       cal_fail;
  logic       en_strong;
  logic       en_ext;
  logic       en_fine;
  logic       en_div;
  logic       div_clear;
  logic       kick;

  ref_mode_t ref_mode    = REF_RUNNING;
  bit        checking    = 1'b0;
  int        failures    = 0;
  int        cal_cycles  = 0;
  int        case_number = 0;
  string     case_name   = "reset";
  logic [4:0] held_fcode = '0;
  logic [3:0] held_qcode = '0;
  int         reference_fcode = -1;
  int         reference_qcode = -1;

  // ---------------------------------------------------------------- design and tank
  qlc_cal dut (
    .refclk    (refclk),
    .rst_n     (rst_n),
    .cal       (cal),
    .code_sel  (code_sel),
    .ref_alive (ref_alive),
    .div_clk   (div_clk),
    .fcode_pin (fcode_pin),
    .qcode_pin (qcode_pin),
    .fcode     (fcode),
    .qcode     (qcode),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .en_strong (en_strong),
    .en_ext    (en_ext),
    .en_fine   (en_fine),
    .en_div    (en_div),
    .div_clear (div_clear),
    .kick      (kick)
  );

  qlc_tank_model tank (
    .en_div    (en_div),
    .div_clear (div_clear),
    .en_strong (en_strong),
    .en_ext    (en_ext),
    .en_fine   (en_fine),
    .kick      (kick),
    .fcode     (fcode),
    .qcode     (qcode),
    .div_clk   (div_clk)
  );

  // ---------------------------------------------------------------- reference and its detector
  initial begin
    refclk = 1'b0;
    forever begin
      #(REF_PERIOD_NS / 2.0);
      case (ref_mode)
        REF_RUNNING: refclk = ~refclk;
        REF_HIGH:    refclk = 1'b1;
        default:     refclk = 1'b0;
      endcase
    end
  end

  realtime last_edge     = 0.0;
  realtime running_since = -1.0;

  always @(refclk)
    last_edge = $realtime;

  initial begin
    ref_alive = 1'b1;
    forever begin
      #10.0;
      if ($realtime - last_edge > ALIVE_FALL_NS) begin
        ref_alive     = 1'b0;
        running_since = -1.0;
      end else if (!ref_alive) begin
        if (running_since < 0.0)
          running_since = $realtime;
        else if ($realtime - running_since >= ALIVE_RISE_NS)
          ref_alive = 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- reporting
  task automatic fault(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, message);
  endtask

  function automatic bit cal_mode_outputs();
    return en_strong | en_ext | en_fine | en_div | kick;
  endfunction

  // The codes driven outside a calibration.
  task automatic check_rest_codes(input string when);
    if (code_sel && cal_done) begin
      if (fcode !== held_fcode || qcode !== held_qcode)
        fault($sformatf("%s: codes %0d/%0d, calibrated %0d/%0d expected", when, fcode, qcode, held_fcode, held_qcode));
    end else if (fcode !== fcode_pin || qcode !== qcode_pin) begin
      fault($sformatf("%s: codes %0d/%0d, pins %0d/%0d expected", when, fcode, qcode, fcode_pin, qcode_pin));
    end
  endtask

  // Icarus 13 reports $isunknown of a concatenation as true on known bits, so a reduction is used.
  task automatic check_outputs_known(input string when);
    if ((^{fcode, qcode, cal_done, cal_fail, en_strong, en_ext, en_fine, en_div, div_clear, kick}) === 1'bx)
      fault($sformatf("%s: an output is X or Z (%b %b %b %b %b%b%b%b%b%b)", when, fcode, qcode, cal_done, cal_fail,
                      en_strong, en_ext, en_fine, en_div, div_clear, kick));
  endtask

  task automatic check_quiet(input string when, input bit done, input bit failed);
    check_outputs_known(when);
    if (cal_mode_outputs() !== 1'b0)
      fault($sformatf("%s: a cal-mode enable or kick is high", when));
    check_rest_codes(when);
    if (cal_done !== done || cal_fail !== failed)
      fault($sformatf("%s: cal_done %b cal_fail %b, %b %b expected", when, cal_done, cal_fail, done, failed));
  endtask

  // Samples fall 0.3 ns off the 0.125 ns grid on which every output changes, so none races a change.
  initial begin
    #0.3;
    forever begin
      #7.0;
      if (checking) begin
        check_outputs_known("sample");
        if (!(cal && rst_n && ref_alive)) begin
          if (cal_mode_outputs() !== 1'b0)
            fault("sample: a cal-mode enable or kick is high outside cal mode");
          check_rest_codes("sample outside cal mode");
        end
      end
    end
  end

  // The count crosses as a bus, so it must have been still for a reference period when read.
  realtime count_changed = 0.0;

  always @(dut.count)
    count_changed = $realtime;

  always @(posedge refclk)
    if (checking && dut.state == dut.READING && $realtime - count_changed < REF_PERIOD_NS)
      fault($sformatf("the count was read %0.1f ns after it changed", $realtime - count_changed));

  // ---------------------------------------------------------------- toggle clear
  // div_clear is high through the threshold tests but for each late window, and
  // low in IDLE and through every count. Being a reset, it may change only on a
  // reference edge or in reset.
  realtime last_rise = 0.0;

  always @(posedge refclk)
    last_rise = $realtime;

  always @(div_clear)
    if (checking && dut.reset_n === 1'b1 && $realtime != last_rise)
      fault("div_clear changed off a reference edge");

  always @(posedge refclk) begin
    bit clear_expected;
    #1.0;
    if (checking && dut.reset_n === 1'b1) begin
      case (dut.state)
        dut.QUENCHING, dut.TAIL_SETTLING, dut.MAPPING: clear_expected = 1'b1;
        dut.LISTENING:                                 clear_expected = dut.elapsed < dut.LATE_START;
        default:                                       clear_expected = 1'b0;
      endcase
      if (div_clear !== clear_expected)
        fault($sformatf("div_clear %b in %s at cycle %0d, %b expected", div_clear, dut.state.name(), dut.elapsed,
                        clear_expected));
    end
  end

  // ---------------------------------------------------------------- expected codes
  bit  table_ok;
  bit  accepted [0:31];

  function automatic real expected_count(input int code);
    return tank.f_osc[code] / 16.0 * dut.COUNT_WINDOW * REF_PERIOD_NS * 1.0e-9;
  endfunction

  // Codes whose count lies within the count's own jitter of the nearest one.
  task automatic nearest_codes();
    real best;
    real distance;
    best = 1.0e30;
    for (int code = 0; code < 32; code++) begin
      distance = expected_count(code) - dut.COUNT_TARGET;
      if (distance < 0.0)
        distance = -distance;
      if (distance < best)
        best = distance;
    end
    for (int code = 0; code < 32; code++) begin
      distance = expected_count(code) - dut.COUNT_TARGET;
      if (distance < 0.0)
        distance = -distance;
      accepted[code] = distance <= best + COUNT_SLACK;
    end
    for (int code = 1; code < 32; code++)
      if (tank.f_osc[code] >= tank.f_osc[code - 1])
        fault($sformatf("table: f_osc does not fall from code %0d to %0d", code - 1, code));
  endtask

  function automatic int lowest_growing(input int code);
    real level;
    level = tank.threshold[code];
    if (level <= 0.0)
      return 0;
    if (level > 63.0)
      return 64;
    return int'($ceil(level));
  endfunction

  function automatic int map_code(input int setting);
    real scaled;
    scaled = $floor(real'(dut.MAP_GAIN * setting + dut.MAP_OFFSET) / (2.0 ** dut.MAP_SHIFT));
    if (scaled < 0.0)
      return 0;
    if (scaled > 15.0)
      return 15;
    return int'(scaled);
  endfunction

  // ---------------------------------------------------------------- calibration runs
  task automatic new_case(input string name);
    case_number++;
    case_name = name;
    fcode_pin = 5'((case_number * 7 + 3) % 32);
    qcode_pin = 4'((case_number * 5 + 6) % 16);
  endtask

  realtime start_time = 0.0;

  task automatic start_calibration();
    cal = 1'b0;
    repeat (4) @(posedge refclk);
    #1.0;
    cal        = 1'b1;
    start_time = $realtime;
  endtask

  task automatic wait_end(input bit seen_start, output ending_t ending, output int cycles);
    bit started;
    started = seen_start;
    ending  = ENDED_NEVER;
    for (int i = 0; i < WAIT_LIMIT; i++) begin
      @(posedge refclk);
      #1.0;
      if (!cal_done && !cal_fail)
        started = 1'b1;
      if (started && cal_done) begin
        ending = ENDED_DONE;
        break;
      end
      if (started && cal_fail) begin
        ending = ENDED_FAIL;
        break;
      end
    end
    cycles = int'(($realtime - start_time) / REF_PERIOD_NS);
    if (ending == ENDED_NEVER) begin
      fault($sformatf("the calibration did not end in %0d cycles", WAIT_LIMIT));
    end else begin
      if (cycles > cal_cycles)
        cal_cycles = cycles;
      if (cycles > CYCLE_LIMIT)
        fault($sformatf("the calibration took %0d cycles", cycles));
    end
  endtask

  task automatic hold_quiet(input int count, input bit done, input bit failed, input string when);
    repeat (count) begin
      @(posedge refclk);
      #1.0;
      check_quiet(when, done, failed);
    end
  endtask

  task automatic finish_case();
    cal                = 1'b0;
    tank.stopped       = 1'b0;
    tank.dead          = 1'b0;
    tank.always_grow   = 1'b0;
    tank.quiet_from    = 32;
    tank.noise_edges   = 0;
    repeat (6) @(posedge refclk);
  endtask

  // One calibration against the loaded table, its codes checked.
  task automatic calibrate_table(output bit done, output int fcode_found, output int qcode_found,
                                 output int threshold_found, output int cycles);
    ending_t ending;
    int      setting_expected;
    bit      out_of_range;

    done            = 1'b0;
    fcode_found     = -1;
    qcode_found     = -1;
    threshold_found = -1;
    nearest_codes();

    // A tank growing at setting 0 or still quiet at 63 at every nearest code must fail.
    out_of_range = 1'b1;
    for (int code = 0; code < 32; code++)
      if (accepted[code] && lowest_growing(code) >= 1 && lowest_growing(code) <= 63)
        out_of_range = 1'b0;

    code_sel = 1'b1;
    start_calibration();
    wait_end(1'b0, ending, cycles);
    if (out_of_range) begin
      if (ending != ENDED_FAIL)
        fault("a threshold out of the setting's range did not end in cal_fail");
      return;
    end
    if (ending != ENDED_DONE) begin
      fault("the calibration did not end with cal_done");
      return;
    end

    done            = 1'b1;
    fcode_found     = fcode;
    qcode_found     = qcode;
    threshold_found = dut.threshold;
    held_fcode      = fcode;
    held_qcode      = qcode;
    if (!accepted[fcode_found])
      fault($sformatf("bank code %0d is not the nearest (count %0.1f against %0d)", fcode_found,
                      expected_count(fcode_found), dut.COUNT_TARGET));
    setting_expected = lowest_growing(fcode_found);
    if (threshold_found != setting_expected)
      fault($sformatf("threshold %0d, %0d expected at bank code %0d", threshold_found, setting_expected,
                      fcode_found));
    if (qcode_found != map_code(setting_expected))
      fault($sformatf("tail code %0d, %0d expected", qcode_found, map_code(setting_expected)));
    hold_quiet(20, 1'b1, 1'b0, "after the calibration");
  endtask

  task automatic load_table(input string path);
    tank.load(path, table_ok);
    if (!table_ok)
      fault($sformatf("table %s could not be read", path));
  endtask

  // ---------------------------------------------------------------- disruptions
  task automatic expect_reference_codes();
    held_fcode = 5'(reference_fcode);
    held_qcode = 4'(reference_qcode);
    if (!cal_done || fcode !== held_fcode || qcode !== held_qcode)
      fault($sformatf("codes %0d/%0d with cal_done %b, %0d/%0d expected", fcode, qcode, cal_done, held_fcode,
                      held_qcode));
  endtask

  task automatic reach_state(input int target, input int test, input int step, output bit found);
    bit started;
    found   = 1'b0;
    started = 1'b0;
    for (int i = 0; i < WAIT_LIMIT; i++) begin
      @(posedge refclk);
      #1.0;
      if (!cal_done && !cal_fail)
        started = 1'b1;
      if (started && int'(dut.state) == target && (test < 0 || int'(dut.test) == test)
          && (step < 0 || int'(dut.bit_index) == step)) begin
        found = 1'b1;
        return;
      end
      if (started && (cal_done || cal_fail))
        return;
    end
  endtask

  task automatic wait_alive(input bit level, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < 500; i++) begin
      if (ref_alive === level) begin
        seen = 1'b1;
        return;
      end
      #10.0;
    end
  endtask

  task automatic disrupt(input string path, input int target, input int test, input int step,
                         input disruption_t kind);
    bit      found;
    bit      seen;
    bit      after_reads;
    string   state_name;
    ending_t ending;
    int      cycles;

    load_table(path);
    held_fcode = 5'(reference_fcode);
    held_qcode = 4'(reference_qcode);
    new_case($sformatf("%s in state %0d test %0d step %0d", kind.name(), target, test, step));
    code_sel = 1'b1;
    start_calibration();
    reach_state(target, test, step, found);
    if (!found) begin
      fault("the state was never reached");
      finish_case();
      return;
    end
    state_name  = dut.state.name();
    after_reads = state_name == "MAPPING";
    case_name   = $sformatf("%s in %s test %0d step %0d", kind.name(), state_name, test, step);

    case (kind)
      STOP_REF_HIGH, STOP_REF_LOW: begin
        ref_mode = (kind == STOP_REF_HIGH) ? REF_HIGH : REF_LOW;
        wait_alive(1'b0, seen);
        if (!seen)
          fault("ref_alive never fell");
        #5.0;
        check_quiet("reference stopped", 1'b0, 1'b0);
        #1000.0;
        check_quiet("reference stopped 1 us", 1'b0, 1'b0);
        ref_mode = REF_RUNNING;
        wait_alive(1'b1, seen);
        if (!seen)
          fault("ref_alive never rose");
        hold_quiet(40, 1'b0, 1'b1, "reference back");
      end

      STOP_DIV: begin
        tank.stopped = 1'b1;
        wait_end(1'b1, ending, cycles);
        if (after_reads) begin
          if (ending != ENDED_DONE)
            fault("a divider stopped after the last test ended without cal_done");
          expect_reference_codes();
          hold_quiet(20, 1'b1, 1'b0, "divider stopped after the tests");
        end else begin
          if (ending != ENDED_FAIL)
            fault("a stopped divider did not end in cal_fail");
          hold_quiet(20, 1'b0, 1'b1, "divider stopped");
        end
      end

      PULSE_RESET: begin
        #2.0;
        rst_n = 1'b0;
        #1.0;
        check_quiet("in reset", 1'b0, 1'b0);
        #100.0;
        check_quiet("in reset 100 ns", 1'b0, 1'b0);
        rst_n = 1'b1;
        hold_quiet(200, 1'b0, 1'b0, "after reset with cal still high");
      end

      // A drop within the synchroniser's latency of the end lets the calibration finish.
      default: begin
        cal = 1'b0;
        #1.0;
        check_quiet("cal dropped", 1'b0, 1'b0);
        if (after_reads) begin
          repeat (4) @(posedge refclk);
          #1.0;
          expect_reference_codes();
          hold_quiet(40, 1'b1, 1'b0, "after cal dropped at the end");
        end else begin
          hold_quiet(40, 1'b0, 1'b0, "after cal dropped");
        end
      end
    endcase
    finish_case();
  endtask

  // Every busy state at its first visit, the count states again in the last count, and
  // the test states again in the first and last search test and in the check.
  task automatic disrupt_everywhere(input string path);
    disruption_t kinds [5] = '{STOP_REF_HIGH, STOP_REF_LOW, STOP_DIV, PULSE_RESET, DROP_CAL};
    foreach (kinds[k]) begin
      for (int target = 1; target < dut.state.num(); target++)
        disrupt(path, target, -1, -1, kinds[k]);
      for (int target = int'(dut.BANK_SETTLING); target <= int'(dut.READING); target++)
        disrupt(path, target, -1, 0, kinds[k]);
      for (int target = int'(dut.QUENCHING); target <= int'(dut.LISTENING); target++) begin
        disrupt(path, target, 1, 5, kinds[k]);
        disrupt(path, target, 1, 0, kinds[k]);
        disrupt(path, target, 2, -1, kinds[k]);
      end
    end
  endtask

  // ---------------------------------------------------------------- faulty tanks
  task automatic expect_failure(input string path, input string name);
    ending_t ending;
    int      cycles;
    new_case(name);
    code_sel = 1'b1;
    start_calibration();
    wait_end(1'b0, ending, cycles);
    if (ending != ENDED_FAIL)
      fault("the calibration did not end in cal_fail");
    hold_quiet(20, 1'b0, 1'b1, "after the failure");
    finish_case();
  endtask

  task automatic faulty_tanks(input string path);
    load_table(path);
    tank.dead = 1'b1;
    expect_failure(path, "tank never oscillating");
    tank.always_grow = 1'b1;
    expect_failure(path, "tank growing at every setting");
    tank.quiet_from = 20;
    expect_failure(path, "empty window from bank code 20");
    // The bursts land in the late window, so the zero test reads growth.
    tank.noise_edges = dut.GROW_EDGES;
    expect_failure(path, $sformatf("%0d noise edges after every quiet release", dut.GROW_EDGES));
  endtask

  // ---------------------------------------------------------------- noise edges
  // Fewer than GROW_EDGES edges from noise after every release of a quiet
  // divider, the zero test included, leave the codes of the clean run.
  task automatic noise_ignored(input string path, input int edges, input bit done_clean, input int fcode_clean,
                               input int qcode_clean);
    bit done;
    int found_fcode;
    int found_qcode;
    int found_threshold;
    int cycles;
    int bursts;

    new_case($sformatf("%s with %0d noise edges", path, edges));
    bursts           = tank.noise_bursts;
    tank.noise_edges = edges;
    calibrate_table(done, found_fcode, found_qcode, found_threshold, cycles);
    if (done != done_clean || found_fcode != fcode_clean || found_qcode != qcode_clean)
      fault($sformatf("codes %0d/%0d with cal_done %b, %0d/%0d with cal_done %b without noise", found_fcode,
                      found_qcode, done, fcode_clean, qcode_clean, done_clean));
    // A calibration that ends in cal_done has its zero test quiet.
    if (done_clean && tank.noise_bursts == bursts)
      fault("no noise burst was made");
    finish_case();
  endtask

  // A lone edge, and the most edges that must still read as quiet.
  task automatic noise_cases(input string path, input bit done_clean, input int fcode_clean, input int qcode_clean);
    noise_ignored(path, 1, done_clean, fcode_clean, qcode_clean);
    if (dut.GROW_EDGES > 2)
      noise_ignored(path, dut.GROW_EDGES - 1, done_clean, fcode_clean, qcode_clean);
  endtask

  // ---------------------------------------------------------------- code selection
  task automatic code_selection(input string path);
    bit done;
    int found_fcode;
    int found_qcode;
    int found_threshold;
    int cycles;

    new_case("code_sel before any calibration");
    rst_n = 1'b0;
    #50.0;
    rst_n = 1'b1;
    repeat (4) @(posedge refclk);
    code_sel = 1'b1;
    #1.0;
    check_quiet("code_sel without valid codes", 1'b0, 1'b0);

    load_table(path);
    new_case("code_sel after a calibration");
    calibrate_table(done, found_fcode, found_qcode, found_threshold, cycles);
    if (!done)
      return;
    code_sel = 1'b0;
    #1.0;
    check_quiet("code_sel low with valid codes", 1'b1, 1'b0);
    fcode_pin = ~fcode_pin;
    qcode_pin = ~qcode_pin;
    #1.0;
    check_quiet("pins changed with code_sel low", 1'b1, 1'b0);
    code_sel = 1'b1;
    #1.0;
    check_quiet("code_sel high with valid codes", 1'b1, 1'b0);
    cal = 1'b0;
    hold_quiet(10, 1'b1, 1'b0, "cal low holding the result");

    new_case("reference and divider stopped while idle");
    ref_mode = REF_LOW;
    #1000.0;
    check_quiet("reference stopped while idle", 1'b1, 1'b0);
    ref_mode = REF_RUNNING;
    #500.0;
    tank.stopped = 1'b1;
    hold_quiet(20, 1'b1, 1'b0, "reference back while idle");
    tank.stopped = 1'b0;

    new_case("reset after a calibration");
    rst_n = 1'b0;
    #1.0;
    check_quiet("reset with valid codes", 1'b0, 1'b0);
    #50.0;
    rst_n = 1'b1;
    hold_quiet(10, 1'b0, 1'b0, "code_sel after reset");

    tank.dead = 1'b1;
    expect_failure(path, "code_sel after a failed calibration");
  endtask

  // ---------------------------------------------------------------- main
  string list_path;
  string table_path;
  string tables [$];

  task automatic read_list(input string path);
    int    fd;
    string line;
    string entry;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "list %s cannot be opened", path);
    while ($fgets(line, fd) > 0)
      if ($sscanf(line, "%s", entry) == 1 && entry.substr(0, 0) != "#")
        tables.push_back(entry);
    $fclose(fd);
    if (tables.size() == 0)
      $fatal(1, "list %s names no table", path);
  endtask

  initial begin
    bit done;
    int found_fcode;
    int found_qcode;
    int found_threshold;
    int cycles;
    bit failed;

    rst_n     = 1'b0;
    cal       = 1'b0;
    code_sel  = 1'b0;
    fcode_pin = 5'd27;
    qcode_pin = 4'd2;
    #100.0;
    checking = 1'b1;
    #200.0;
    rst_n = 1'b1;
    repeat (4) @(posedge refclk);

    if ($value$plusargs("table=%s", table_path)) begin
      load_table(table_path);
      if (!table_ok)
        $fatal(1, "table %s could not be read", table_path);
      new_case(table_path);
      calibrate_table(done, found_fcode, found_qcode, found_threshold, cycles);
      failed = cal_fail;
      finish_case();
      noise_cases(table_path, done, found_fcode, found_qcode);
      if (done) begin
        $display("fcode_cal = %0d", found_fcode);
        $display("qcode_cal = %0d", found_qcode);
        $display("threshold = %0d", found_threshold);
      end
      $display("grow_edges = %0d", dut.GROW_EDGES);
      $display("cal_fail = %0d", failed);
      $display("cal_cycles = %0d", cal_cycles);
      $display("failures = %0d", failures);
      $finish;
    end

    if (!$value$plusargs("tables=%s", list_path))
      $fatal(1, "give +tables=LIST or +table=FILE");
    read_list(list_path);

    foreach (tables[i]) begin
      load_table(tables[i]);
      if (!table_ok)
        continue;
      new_case(tables[i]);
      calibrate_table(done, found_fcode, found_qcode, found_threshold, cycles);
      $display("table %s: fcode %0d qcode %0d threshold %0d cycles %0d", tables[i], found_fcode, found_qcode,
               found_threshold, cycles);
      if (i == 0) begin
        reference_fcode = found_fcode;
        reference_qcode = found_qcode;
      end
      finish_case();
      noise_cases(tables[i], done, found_fcode, found_qcode);
    end

    faulty_tanks(tables[0]);
    disrupt_everywhere(tables[0]);
    code_selection(tables[0]);

    load_table(tables[0]);
    new_case("recovery after every disruption");
    calibrate_table(done, found_fcode, found_qcode, found_threshold, cycles);

    $display("cases = %0d", case_number);
    $display("cal_cycles = %0d", cal_cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// ------------------------------------------------------------------------------
// qlc_cal.sv      self-calibration controller of the bank and tail codes
// ------------------------------------------------------------------------------

module qlc_cal #(
  parameter int COUNT_WINDOW   = 256,
  parameter int COUNT_TARGET   = 1221,
  parameter int SETTLE         = 32,
  parameter int BANK_SETTLE    = 4,
  parameter int ACK_TIMEOUT    = 16,
  parameter int QUENCH         = 4,
  parameter int TAIL_SETTLE    = 2,
  parameter int LATE_START     = 6,
  parameter int TEST_END       = 9,
  parameter int GROW_EDGES     = 4,
  parameter int STRONG_SETTING = 63,
  parameter int MAP_GAIN       = 17,
  parameter int MAP_OFFSET     = -153,
  parameter int MAP_SHIFT      = 6
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       code_sel,
  input  logic       ref_alive,
  input  logic       div_clk,
  input  logic [4:0] fcode_pin,
  input  logic [3:0] qcode_pin,
  output logic [4:0] fcode,
  output logic [3:0] qcode,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       en_strong,
  output logic       en_ext,
  output logic       en_fine,
  output logic       en_div,
  output logic       div_clear,
  output logic       kick
);

  // ---------------------------------------------------------------- sizes
  function automatic int larger(input int a, input int b);
    if (a > b)
      larger = a;
    else
      larger = b;
  endfunction

  // The divided clock stays below 8 times the reference, so the count fits in 3 more bits than the window.
  localparam int COUNT_BITS   = $clog2(COUNT_WINDOW) + 3;
  localparam int WAIT_LONGEST = larger(larger(larger(COUNT_WINDOW, SETTLE), larger(BANK_SETTLE, ACK_TIMEOUT)),
                                       larger(larger(QUENCH, TAIL_SETTLE), TEST_END + 1));
  localparam int TIMER_BITS   = $clog2(WAIT_LONGEST);
  localparam int EDGE_BITS    = larger($clog2(GROW_EDGES), 1);

  localparam logic [COUNT_BITS-1:0] TARGET        = COUNT_BITS'(COUNT_TARGET);
  localparam logic [COUNT_BITS:0]   TARGET_TWICE  = (COUNT_BITS + 1)'(2 * COUNT_TARGET);
  localparam logic [TIMER_BITS-1:0] SETTLE_END    = TIMER_BITS'(SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] BANK_END      = TIMER_BITS'(BANK_SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_END    = TIMER_BITS'(COUNT_WINDOW - 1);
  localparam logic [TIMER_BITS-1:0] ACK_END       = TIMER_BITS'(ACK_TIMEOUT - 1);
  localparam logic [TIMER_BITS-1:0] QUENCH_END    = TIMER_BITS'(QUENCH - 1);
  localparam logic [TIMER_BITS-1:0] TAIL_END      = TIMER_BITS'(TAIL_SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] ARM_TIME      = TIMER_BITS'(LATE_START - 1);
  localparam logic [TIMER_BITS-1:0] READ_TIME     = TIMER_BITS'(TEST_END);
  localparam logic [5:0]            STRONG        = 6'(STRONG_SETTING);
  localparam logic [EDGE_BITS-1:0]  EDGES_BEFORE  = EDGE_BITS'(GROW_EDGES - 1);

  typedef enum logic [3:0] {
    IDLE,
    SETTLING,
    BANK_SETTLING,
    COUNTING,
    ACKNOWLEDGING,
    READING,
    QUENCHING,
    TAIL_SETTLING,
    LISTENING,
    MAPPING
  } state_t;

  typedef enum logic [1:0] {
    TEST_ZERO,
    TEST_SEARCH,
    TEST_VERIFY
  } test_t;

  // ---------------------------------------------------------------- reference domain registers
  state_t                  state,         state_next;
  test_t                   test,          test_next;
  logic [TIMER_BITS-1:0]   elapsed,       elapsed_next;
  logic                    busy,          busy_next;
  logic                    valid,         valid_next;
  logic                    fail,          fail_next;
  logic                    armed,         armed_next;
  logic                    strong_on,     strong_next;
  logic [5:0]              setting,       setting_next;
  logic                    kick_state,    kick_next;
  logic                    window,        window_next;
  logic                    count_clear,   count_clear_next;
  logic                    detect_clear,  detect_clear_next;
  logic                    toggle_clear,  toggle_clear_next;
  logic [4:0]              search_fcode,  search_fcode_next;
  logic [4:0]              bank,          bank_next;
  logic [2:0]              bit_index,     bit_index_next;
  logic                    extra,         extra_next;
  logic [COUNT_BITS-1:0]   count_at_code, count_at_code_next;
  logic [COUNT_BITS-1:0]   count_above,   count_above_next;
  logic [5:0]              trial,         trial_next;
  logic [5:0]              below,         below_next;
  logic [5:0]              threshold,     threshold_next;
  logic [4:0]              fcode_cal,     fcode_cal_next;
  logic [3:0]              qcode_cal,     qcode_cal_next;

  logic                    reset_n;
  logic                    cal_level;
  logic                    ref_lost;
  logic                    ack;
  logic                    grew;

  // ---------------------------------------------------------------- divided clock domain
  logic                    window_div;
  logic                    count_clear_n;
  logic                    detect_clear_n;
  logic [COUNT_BITS-1:0]   count;
  logic [EDGE_BITS-1:0]    late_edges;
  logic                    grown;

  // ---------------------------------------------------------------- synchronisers
  // Flops that would take a constant take rst_n or their own clear, which hold that
  // value whenever the flop is out of reset, so no tie cell (conb_1) is placed.

  // CDC: rst_n release, into refclk, two-flop reset synchroniser
  qlc_sync reset_sync (.clk(refclk), .rst_n(rst_n), .d(rst_n), .q(reset_n));

  // CDC: cal, into refclk, two-flop synchroniser
  // It resets to 1, so cal held high through a reset starts nothing until it has been seen low.
  qlc_sync #(.RESET_VALUE(1'b1)) cal_sync (.clk(refclk), .rst_n(reset_n), .d(cal), .q(cal_level));

  // CDC: ref_alive, into refclk, flag set asynchronously and released through two flops
  // The detector falls only after refclk has stopped, so the flag is set while no edge can sample it.
  qlc_sync #(.RESET_VALUE(1'b1)) lost_sync (.clk(refclk), .rst_n(ref_alive & rst_n), .d(~rst_n), .q(ref_lost));

  // CDC: window, refclk to div_clk, two-flop synchroniser
  // rst_n releases while en_div is low, when the divider is stopped.
  qlc_sync window_sync (.clk(div_clk), .rst_n(rst_n), .d(window), .q(window_div));

  // CDC: window acknowledgement, div_clk to refclk, two-flop synchroniser
  qlc_sync ack_sync (.clk(refclk), .rst_n(reset_n), .d(window_div), .q(ack));

  // CDC: growth flag, div_clk to refclk, two-flop synchroniser
  // The flag is a flop of its own, so no decode of the edge counter reaches the synchroniser.
  qlc_sync grew_sync (.clk(refclk), .rst_n(reset_n), .d(grown), .q(grew));

  // ---------------------------------------------------------------- tank count
  // CDC: count clear, refclk to div_clk, asynchronous clear
  // The clear is released as the window opens, two div_clk edges before the counter is enabled.
  assign count_clear_n = rst_n & ~count_clear;

  always_ff @(posedge div_clk or negedge count_clear_n) begin
    if (!count_clear_n)
      count <= '0;
    else if (window_div && !(&count))
      count <= count + 1'b1;
  end

  // CDC: count, div_clk to refclk, quasi-static bus read after the closed window is acknowledged

  // ---------------------------------------------------------------- growth detector
  // CDC: detector clear, refclk to div_clk, asynchronous clear
  assign detect_clear_n = rst_n & ~detect_clear;

  // Growth is GROW_EDGES divided edges, because noise alone can make a lone edge.
  // The first edge after the release changes only the lowest counter bit, so an
  // edge close to the release can be lost but cannot corrupt the count.
  always_ff @(posedge div_clk or negedge detect_clear_n) begin
    if (!detect_clear_n) begin
      late_edges <= '0;
      grown      <= 1'b0;
    end else if (late_edges == EDGES_BEFORE) begin
      grown      <= detect_clear_n;
    end else begin
      late_edges <= late_edges + 1'b1;
    end
  end

  // ---------------------------------------------------------------- map
  logic signed [31:0] map_sum;
  logic signed [31:0] map_scaled;
  logic [3:0]         mapped;

  assign map_sum    = MAP_GAIN * $signed({26'd0, threshold}) + MAP_OFFSET;
  assign map_scaled = map_sum >>> MAP_SHIFT;
  assign mapped     = (map_scaled < 0) ? 4'd0 : (map_scaled > 15) ? 4'd15 : map_scaled[3:0];

  // ---------------------------------------------------------------- search decisions
  logic                  high_enough;
  logic [4:0]            bank_kept;
  logic [COUNT_BITS-1:0] count_at_kept;
  logic [COUNT_BITS-1:0] count_above_kept;
  logic [4:0]            bank_nearest;
  logic [5:0]            below_kept;

  assign high_enough      = count >= TARGET;
  assign bank_kept        = high_enough ? search_fcode : bank;
  assign count_at_kept    = high_enough ? count : count_at_code;
  assign count_above_kept = high_enough ? count_above : count;

  // The lower code wins a tie.
  assign bank_nearest = ({1'b0, count_at_kept} + {1'b0, count_above_kept} <= TARGET_TWICE)
                        ? bank_kept : bank_kept + 1'b1;

  assign below_kept = grew ? below : trial;

  // ---------------------------------------------------------------- sequence
  always_comb begin
    logic finish;
    logic failed;
    logic threshold_phase;
    logic [4:0] threshold_bank;

    state_next         = state;
    test_next          = test;
    elapsed_next       = elapsed + 1'b1;
    busy_next          = busy;
    valid_next         = valid;
    fail_next          = fail;
    armed_next         = armed;
    strong_next        = strong_on;
    setting_next       = setting;
    kick_next          = kick_state;
    window_next        = window;
    count_clear_next   = count_clear;
    detect_clear_next  = detect_clear;
    toggle_clear_next  = toggle_clear;
    search_fcode_next  = search_fcode;
    bank_next          = bank;
    bit_index_next     = bit_index;
    extra_next         = extra;
    count_at_code_next = count_at_code;
    count_above_next   = count_above;
    trial_next         = trial;
    below_next         = below;
    threshold_next     = threshold;
    fcode_cal_next     = fcode_cal;
    qcode_cal_next     = qcode_cal;
    finish             = 1'b0;
    failed             = 1'b0;
    threshold_phase    = 1'b0;
    threshold_bank     = search_fcode;

    case (state)
      IDLE: begin
        elapsed_next = '0;
        if (!cal_level)
          armed_next = 1'b1;
        if (armed && cal_level && !ref_lost) begin
          state_next        = SETTLING;
          busy_next         = 1'b1;
          valid_next        = 1'b0;
          fail_next         = 1'b0;
          armed_next        = 1'b0;
          strong_next       = 1'b1;
          setting_next      = STRONG;
          search_fcode_next = 5'b10000;
          bank_next         = '0;
          bit_index_next    = 3'd4;
          extra_next        = 1'b0;
        end
      end

      // f0 at the strong setting
      SETTLING: begin
        if (elapsed == SETTLE_END)
          state_next = BANK_SETTLING;
      end

      BANK_SETTLING: begin
        if (elapsed == BANK_END) begin
          state_next       = COUNTING;
          count_clear_next = 1'b0;
          window_next      = 1'b1;
        end
      end

      COUNTING: begin
        if (elapsed == WINDOW_END) begin
          window_next = 1'b0;
          if (ack) begin
            state_next = ACKNOWLEDGING;
          end else begin
            finish = 1'b1;
            failed = 1'b1;
          end
        end
      end

      ACKNOWLEDGING: begin
        if (!ack) begin
          state_next = READING;
        end else if (elapsed == ACK_END) begin
          finish = 1'b1;
          failed = 1'b1;
        end
      end

      READING: begin
        count_clear_next = 1'b1;
        if (count == '0) begin
          finish = 1'b1;
          failed = 1'b1;
        end else if (extra) begin
          threshold_phase = 1'b1;
          threshold_bank  = ({1'b0, count} + {1'b0, count_above} <= TARGET_TWICE) ? 5'd0 : 5'd1;
        end else begin
          bank_next          = bank_kept;
          count_at_code_next = count_at_kept;
          count_above_next   = count_above_kept;
          if (bit_index != 3'd0) begin
            state_next        = BANK_SETTLING;
            bit_index_next    = bit_index - 1'b1;
            search_fcode_next = bank_kept | (5'b00001 << (bit_index - 1'b1));
          end else if (bank_kept == 5'd0) begin
            // Code 0 is never counted by the search itself.
            state_next        = BANK_SETTLING;
            extra_next        = 1'b1;
            search_fcode_next = 5'd0;
          end else begin
            threshold_phase = 1'b1;
            threshold_bank  = (bank_kept == 5'd31) ? 5'd31 : bank_nearest;
          end
        end
      end

      // threshold at the final bank code
      QUENCHING: begin
        if (elapsed == QUENCH_END) begin
          state_next   = TAIL_SETTLING;
          setting_next = trial;
        end
      end

      TAIL_SETTLING: begin
        if (elapsed == TAIL_END) begin
          state_next = LISTENING;
          kick_next  = ~kick_state;
        end
      end

      // The growth flag is read TEST_END cycles after the kick, which through its
      // synchroniser covers the edges from LATE_START to TEST_END - 1.
      LISTENING: begin
        if (elapsed == ARM_TIME) begin
          detect_clear_next = 1'b0;
          toggle_clear_next = 1'b0;
        end
        if (elapsed == READ_TIME) begin
          state_next        = QUENCHING;
          detect_clear_next = 1'b1;
          toggle_clear_next = 1'b1;
          setting_next      = '0;
          case (test)
            TEST_ZERO: begin
              if (grew) begin
                finish = 1'b1;
                failed = 1'b1;
              end else begin
                test_next      = TEST_SEARCH;
                bit_index_next = 3'd5;
                below_next     = '0;
                trial_next     = 6'b100000;
              end
            end
            TEST_SEARCH: begin
              below_next = below_kept;
              if (bit_index != 3'd0) begin
                bit_index_next = bit_index - 1'b1;
                trial_next     = below_kept | (6'b000001 << (bit_index - 1'b1));
              end else if (below_kept == 6'd63) begin
                finish = 1'b1;
                failed = 1'b1;
              end else begin
                // The result is tested once more, so a divider that stopped
                // during the search ends in cal_fail, not in a high threshold.
                test_next  = TEST_VERIFY;
                trial_next = below_kept + 1'b1;
              end
            end
            default: begin
              if (grew) begin
                state_next     = MAPPING;
                threshold_next = trial;
              end else begin
                finish = 1'b1;
                failed = 1'b1;
              end
            end
          endcase
        end
      end

      MAPPING: begin
        fcode_cal_next = search_fcode;
        qcode_cal_next = mapped;
        valid_next     = 1'b1;
        finish         = 1'b1;
      end

      default: begin
        finish = 1'b1;
        failed = 1'b1;
      end
    endcase

    // The divider's toggles are held in reset between the late windows, so
    // every test counts from a divider that starts at zero.
    if (threshold_phase) begin
      state_next        = QUENCHING;
      toggle_clear_next = 1'b1;
      search_fcode_next = threshold_bank;
      strong_next       = 1'b0;
      setting_next      = '0;
      test_next         = TEST_ZERO;
      trial_next        = '0;
    end

    // abort
    if (busy && (ref_lost || !cal_level)) begin
      finish = 1'b1;
      failed = ref_lost;
      valid_next = 1'b0;
    end

    if (finish) begin
      state_next        = IDLE;
      busy_next         = 1'b0;
      fail_next         = failed;
      strong_next       = 1'b0;
      setting_next      = '0;
      kick_next         = 1'b0;
      window_next       = 1'b0;
      count_clear_next  = 1'b1;
      detect_clear_next = 1'b1;
      toggle_clear_next = 1'b0;
    end

    if (state_next != state)
      elapsed_next = '0;
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= IDLE;
      test          <= TEST_ZERO;
      elapsed       <= '0;
      busy          <= 1'b0;
      valid         <= 1'b0;
      fail          <= 1'b0;
      armed         <= 1'b0;
      strong_on     <= 1'b0;
      setting       <= '0;
      kick_state    <= 1'b0;
      window        <= 1'b0;
      count_clear   <= 1'b1;
      detect_clear  <= 1'b1;
      toggle_clear  <= 1'b0;
      search_fcode  <= '0;
      bank          <= '0;
      bit_index     <= '0;
      extra         <= 1'b0;
      count_at_code <= '0;
      count_above   <= '0;
      trial         <= '0;
      below         <= '0;
      threshold     <= '0;
      fcode_cal     <= '0;
      qcode_cal     <= '0;
    end else begin
      state         <= state_next;
      test          <= test_next;
      elapsed       <= elapsed_next;
      busy          <= busy_next;
      valid         <= valid_next;
      fail          <= fail_next;
      armed         <= armed_next;
      strong_on     <= strong_next;
      setting       <= setting_next;
      kick_state    <= kick_next;
      window        <= window_next;
      count_clear   <= count_clear_next;
      detect_clear  <= detect_clear_next;
      toggle_clear  <= toggle_clear_next;
      search_fcode  <= search_fcode_next;
      bank          <= bank_next;
      bit_index     <= bit_index_next;
      extra         <= extra_next;
      count_at_code <= count_at_code_next;
      count_above   <= count_above_next;
      trial         <= trial_next;
      below         <= below_next;
      threshold     <= threshold_next;
      fcode_cal     <= fcode_cal_next;
      qcode_cal     <= qcode_cal_next;
    end
  end

  // ---------------------------------------------------------------- outputs
  // Every cal-mode output is cut combinationally, so no clock is needed to leave cal mode.
  logic active;
  logic in_cal;
  logic use_cal;

  assign active  = cal & rst_n & ref_alive;
  assign in_cal  = busy & active;
  assign use_cal = code_sel & valid;

  assign en_div    = busy & active;
  assign en_strong = strong_on & active;
  assign en_ext    = setting[5] & active;
  assign en_fine   = setting[0] & active;
  assign kick      = kick_state & active;

  // CDC: toggle clear, refclk to the divider, asynchronous reset of its toggle stages
  // It is released with the detector clear, so the first divided edge comes 8 tank
  // cycles after both. It comes straight from its flop to avoid a glitch, and is not
  // gated like the enables because it only holds the divider's toggles at zero.
  assign div_clear = toggle_clear;

  assign fcode = in_cal ? search_fcode : use_cal ? fcode_cal : fcode_pin;
  assign qcode = in_cal ? setting[4:1] : use_cal ? qcode_cal : qcode_pin;

  assign cal_done = valid;
  assign cal_fail = fail;

endmodule

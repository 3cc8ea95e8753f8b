// ------------------------------------------------------------------------------
// qlc_cal_cosim.sv      controller packed into two vectors for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module qlc_cal_cosim #(
  // The window is cut from 256 to 8 reference cycles, and the target is scaled
  // with it (1221 * 8 / 256). The tank reaches its strong swing within about
  // 20 ns, so SETTLE is cut from 32 cycles to 2.
  parameter int COUNT_WINDOW = 8,
  parameter int COUNT_TARGET = 38,
  parameter int SETTLE       = 2,
  // A trial of 0 or more preloads the controller into the last threshold
  // test at PRELOAD_FCODE, because the five counts of the bank search before
  // it would take microseconds of transistor time.
  parameter int PRELOAD_FCODE = 0,
  parameter int PRELOAD_TRIAL = -1
) (
  input  logic [4:0]  inputs,
  output logic [16:0] outputs
);

  // ---------------------------------------------------------------- unpacking
  logic       refclk;
  logic       rst_n;
  logic       cal;
  logic       ref_alive;
  logic       div_clk;
  logic [4:0] fcode;
  logic [3:0] qcode;
  logic       en_fine;
  logic       en_ext;
  logic       en_strong;
  logic       kick;
  logic       en_div;
  logic       div_clear;
  logic       cal_done;
  logic       cal_fail;

  // d_cosim lists the most significant bit first.
  assign {refclk, rst_n, cal, ref_alive, div_clk} = inputs;
  assign outputs = {fcode, qcode, en_fine, en_ext, en_strong, kick, en_div, div_clear, cal_done, cal_fail};

  // ---------------------------------------------------------------- controller
  qlc_cal #(
    .COUNT_WINDOW (COUNT_WINDOW),
    .COUNT_TARGET (COUNT_TARGET),
    .SETTLE       (SETTLE)
  ) controller (
    .refclk    (refclk),
    .rst_n     (rst_n),
    .cal       (cal),
    .code_sel  (1'b0),
    .ref_alive (ref_alive),
    .div_clk   (div_clk),
    .fcode_pin (5'd0),
    .qcode_pin (4'd0),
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

  // ---------------------------------------------------------------- preload
  // At the first falling reference edge in SETTLING the registers of the
  // verify test are forced for 1 ps and released, so they keep those values
  // until the next rising edge loads them from the sequence as usual.
  initial begin
    if (PRELOAD_TRIAL >= 0) begin
      wait (controller.state == controller.SETTLING);
      @(negedge refclk);
      force controller.state        = controller.QUENCHING;
      force controller.elapsed      = '0;
      force controller.test         = controller.TEST_VERIFY;
      force controller.trial        = 6'(PRELOAD_TRIAL);
      force controller.search_fcode = 5'(PRELOAD_FCODE);
      force controller.strong_on    = 1'b0;
      force controller.setting      = '0;
      force controller.toggle_clear = 1'b1;
      #1;
      release controller.state;
      release controller.elapsed;
      release controller.test;
      release controller.trial;
      release controller.search_fcode;
      release controller.strong_on;
      release controller.setting;
      release controller.toggle_clear;
      $display("cosim: %0t ps preload fcode %0d trial %0d", $time, PRELOAD_FCODE, PRELOAD_TRIAL);
    end
  end

  // ---------------------------------------------------------------- trace
  // Every state change is printed with the count and the growth flag, which
  // the bench script reads back from the ngspice log.
  always @(controller.state)
    $display("cosim: %0t ps state %s fcode %0d setting %0d count %0d grew %0d done %0d fail %0d qcode %0d",
             $time, controller.state.name(), controller.search_fcode, controller.setting,
             controller.count, controller.grew, controller.valid, controller.fail, controller.qcode_cal);

endmodule

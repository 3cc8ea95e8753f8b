// ------------------------------------------------------------------------------
// qlc_tank_model.sv      behavioural tank and divide-by-16 for the bench
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module qlc_tank_model #(
  parameter real DECAY_NS   = 60.0,
  parameter real SETTING_NS = 3.0,
  parameter real NOISE_NS   = 20.0
) (
  input  logic       en_div,
  input  logic       div_clear,
  input  logic       en_strong,
  input  logic       en_ext,
  input  logic       en_fine,
  input  logic       kick,
  input  logic [4:0] fcode,
  input  logic [3:0] qcode,
  output logic       div_clk
);

  // ---------------------------------------------------------------- table
  real f_osc     [0:31];
  real threshold [0:31];

  // ---------------------------------------------------------------- failure switches
  bit dead         = 1'b0;   // no oscillation at all
  bit always_grow  = 1'b0;   // grows at every setting, 0 included
  int quiet_from   = 32;     // no oscillation at this bank code and above
  bit stopped      = 1'b0;   // divider output frozen at its level
  int noise_edges  = 0;      // edges from noise after each release of a quiet divider
  int noise_bursts = 0;      // bursts made so far

  // ---------------------------------------------------------------- delayed settings
  logic       div_on;
  logic       cleared;
  logic       strong_drive;
  logic       kicked;
  logic [4:0] bank;
  logic [5:0] setting;

  assign #(SETTING_NS) div_on  = en_div;
  assign #(SETTING_NS) cleared = div_clear;
  assign #(SETTING_NS) strong_drive  = en_strong;
  assign #(SETTING_NS) kicked  = kick;
  assign #(SETTING_NS) bank    = fcode;
  assign #(SETTING_NS) setting = {en_ext, qcode, en_fine};

  // ---------------------------------------------------------------- table reader
  task automatic load(input string path, output bit ok);
    int    fd;
    int    code;
    int    fields;
    int    line_number;
    real   frequency;
    real   level;
    string line;
    string first;
    bit    seen [0:31];

    ok = 1'b1;
    foreach (seen[i])
      seen[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("table %s: cannot be opened", path);
      ok = 1'b0;
      return;
    end
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%d %f %f", code, frequency, level);
      if (fields != 3 || $isunknown(code) || code < 0 || code > 31 || seen[code] || frequency <= 0.0) begin
        $display("table %s: line %0d is not 'fcode f_osc_hz s_threshold'", path, line_number);
        ok = 1'b0;
      end else begin
        seen[code]      = 1'b1;
        f_osc[code]     = frequency;
        threshold[code] = level;
      end
    end
    $fclose(fd);
    foreach (seen[i])
      if (!seen[i]) begin
        $display("table %s: bank code %0d is missing", path, i);
        ok = 1'b0;
      end
  endtask

  // ---------------------------------------------------------------- tank
  bit      sustained = 1'b0;
  realtime stop_time = 0.0;
  event    wake;

  function automatic bit grows();
    return always_grow || real'(setting) >= threshold[bank];
  endfunction

  function automatic bit running();
    return div_on && !dead && !stopped && bank < quiet_from
           && (strong_drive || sustained || $realtime < stop_time);
  endfunction

  task automatic decay();
    sustained = 1'b0;
    stop_time = $realtime + DECAY_NS;
  endtask

  // A kick starts a growing oscillation above threshold, a ring that dies below it.
  always @(kicked) begin
    if (strong_drive === 1'b0) begin
      if (grows())
        sustained = 1'b1;
      else
        decay();
    end
    -> wake;
  end

  // A tank still ringing keeps going when its setting is at or above threshold.
  bit was_strong = 1'b0;

  always @(strong_drive or setting or bank) begin
    if (strong_drive !== 1'b1 && (was_strong || sustained || $realtime < stop_time)) begin
      if (grows())
        sustained = 1'b1;
      else if (was_strong || sustained)
        decay();
    end
    was_strong = (strong_drive === 1'b1);
    -> wake;
  end

  always @(div_on or cleared or stopped or dead or quiet_from)
    -> wake;

  // ---------------------------------------------------------------- divider
  // The toggles restart from zero at each release of the clear, so the first
  // rising edge comes 8 tank cycles after it.
  initial begin
    div_clk = 1'b0;
    forever begin
      if (cleared === 1'b1 && !stopped) begin
        div_clk = 1'b0;
        @(wake);
      end else if (running()) begin
        fork
          #(8.0e9 / f_osc[bank]);
          @(posedge cleared);
        join_any
        disable fork;
        if (running() && cleared !== 1'b1)
          div_clk = ~div_clk;
      end else begin
        @(wake);
      end
    end
  end

  // ---------------------------------------------------------------- noise
  // A quiet tank gives noise_edges rising edges NOISE_NS after the release, as a
  // noise burst through the limiter would, and none while the clear is high.
  always @(negedge cleared) begin
    if (noise_edges > 0 && div_on && !stopped && !running()) begin
      noise_bursts++;
      #(NOISE_NS);
      repeat (noise_edges) begin
        if (cleared !== 1'b0 || running())
          break;
        div_clk = 1'b1;
        #(8.0e9 / f_osc[bank]);
        div_clk = 1'b0;
        #(8.0e9 / f_osc[bank]);
      end
    end
  end

endmodule

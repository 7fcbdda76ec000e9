// nilshape_ctrl around a behavioural converter: DAC, comparator and loop filter

`timescale 1ns / 1ps

module tb_nilshape_ctrl;

  parameter int AMP_CYCLES = 2;

  localparam real PERIOD        = 31.25;
  localparam int  SPREAD        = 160;
  localparam int  DC_INPUTS     = 2;
  localparam int  DC_SETTLE     = 8;
  localparam int  DC_AVERAGED   = 32;
  localparam int  DC_END        = SPREAD + DC_INPUTS * (DC_SETTLE + DC_AVERAGED);
  localparam int  END_RAMP      = 20;
  localparam real END_RAMP_LSB  = 8.0;
  localparam int  END_JUDGED    = 4;
  localparam int  ENDS_END      = DC_END + 2 * END_RAMP;
  localparam int  OVERLOADS     = 3;
  localparam int  OVERLOAD_SPAN = 20;
  localparam real RECOVERED     = 4.0;
  localparam int  CONVERSIONS   = ENDS_END + OVERLOAD_SPAN * OVERLOADS;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        dec;
  logic        track, toprst, cmpclk, ampen, resrst, int1, int2, lfrst, valid;
  logic [10:0] up, dn, code;
  real         x = 527.5;
  real         sensed_at_sample;
  bit          early_errors = 0;

  nilshape_ctrl #(.AMP_CYCLES(AMP_CYCLES)) dut (.*);
  nilshape_frame_monitor #(.AMP_CYCLES(AMP_CYCLES)) monitor (.*);
  nilshape_converter #(.PERIOD(PERIOD)) converter (.*);

  always #(PERIOD / 2) clk = !clk;

  // Inputs
  // Both ends and beyond, a fine ramp through zero, random levels over the
  // whole range, then two steady inputs whose mean code must follow the
  // input, as it only does with the loop filter at work. Then the 8 LSB ramp
  // rising from code 0 and falling from code 1055, which start the overload
  // hold from inside full scale. Last come overloads of both signs, each a
  // few conversions beyond full scale and then a steady input back in range.
  int unsigned seed = 32'd20251;
  real         steady [DC_INPUTS] = '{312.3, 743.71};
  real         overload_level [OVERLOADS] = '{1240.0, -190.0, 1100.0};
  int          overload_length [OVERLOADS] = '{9, 6, 1};
  real         return_level [OVERLOADS] = '{531.3, 97.8, 986.4};

  // Overload burst of a conversion, or -1 outside the overloads
  function automatic int overload_burst(input int index);
    overload_burst = index < ENDS_END ? -1 : (index - ENDS_END) / OVERLOAD_SPAN;
  endfunction

  // Position on an end ramp, or -1 outside them
  function automatic int end_position(input int index);
    end_position = index < DC_END || index >= ENDS_END ? -1 : (index - DC_END) % END_RAMP;
  endfunction

  function automatic real next_input(input int index);
    int burst;
    int position;
    burst = overload_burst(index);
    position = (index - ENDS_END) % OVERLOAD_SPAN;
    seed = seed * 32'd1103515245 + 32'd12345;
    case (index)
      0: next_input = 0.2;
      1: next_input = 1054.8;
      2: next_input = 527.4;
      3: next_input = 527.6;
      4: next_input = -6.0;
      5: next_input = 1061.0;
      6: next_input = 0.6;
      7: next_input = 1054.4;
      default:
        if (index < 48)
          next_input = 511.1 + 0.83 * (index - 8);
        else if (index < SPREAD)
          next_input = (seed >> 8) % 105500 / 100.0 + 0.003;
        else if (index < DC_END)
          next_input = steady[(index - SPREAD) / (DC_SETTLE + DC_AVERAGED)];
        else if (index < DC_END + END_RAMP)
          next_input = END_RAMP_LSB * end_position(index) / (END_RAMP - 1);
        else if (index < ENDS_END)
          next_input = 1055.0 - END_RAMP_LSB * end_position(index) / (END_RAMP - 1);
        else if (position < overload_length[burst])
          next_input = overload_level[burst];
        else
          next_input = return_level[burst];
    endcase
  endfunction

  // Checks
  int  checked           = 0;
  int  code_failures     = 0;
  int  dc_failures       = 0;
  int  overload_failures = 0;
  int  recovery_checked  = 0;
  int  end_checked       = 0;
  int  end_failures      = 0;
  real code_sum;

  task automatic check_code(input int index);
    real sensed;
    bit  good;
    sensed = sensed_at_sample;
    if (sensed <= 0.0)
      good = code === 11'd0;
    else if (sensed >= 1055.0)
      good = code === 11'd1055;
    else
      good = !$isunknown(code) && sensed - code <= 0.5 && code - sensed <= 0.5;
    checked++;
    if (!good) begin
      code_failures++;
      if (code_failures <= 20)
        $display("FAIL conversion %0d: input %.3f LSB and loop %.3f LSB gave code %0d",
                 index, x, sensed - x, code);
    end
  endtask

  task automatic check_mean(input int which, input real mean);
    if (mean - steady[which] > 0.1 || steady[which] - mean > 0.1) begin
      dc_failures++;
      $display("FAIL steady input %.3f LSB: mean code %.3f over %0d conversions",
               steady[which], mean, DC_AVERAGED);
    end
  endtask

  // The first conversion back in range is found with the loop filter held,
  // and the loop restarts from its residue, so every code back in range must
  // follow the input as closely as after a reset.
  task automatic check_recovery(input int index, input int position, input int burst);
    int back;
    back = position - overload_length[burst];
    if (back < 0)
      return;
    recovery_checked++;
    if (code - x > RECOVERED || x - code > RECOVERED) begin
      overload_failures++;
      $display("FAIL conversion %0d, %0d after overload %.1f LSB: input %.3f LSB gave code %0d",
               index, back, overload_level[burst], x, code);
    end
  endtask

  // From the fifth conversion of an end ramp, every code stays within 4 LSB
  // of the ramp, as the converter's ramp rows ask.
  task automatic check_end_ramp(input int index);
    if (end_position(index) < END_JUDGED)
      return;
    end_checked++;
    if (code - x > RECOVERED || x - code > RECOVERED) begin
      end_failures++;
      $display("FAIL conversion %0d, %0d on the end ramp: input %.3f LSB gave code %0d",
               index, end_position(index) + 1, x, code);
    end
  endtask

  // Every conversion beyond full scale must reach the monitor as a code at
  // an end, and no conversion back in range may.
  task automatic check_overload_count(input int burst, input int seen);
    if (seen != overload_length[burst]) begin
      overload_failures++;
      $display("FAIL overload %.1f LSB for %0d conversions: %0d codes at 0 or 1055",
               overload_level[burst], overload_length[burst], seen);
    end
  endtask

  initial begin
    int overloads_before;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;

    for (int index = 0; index < CONVERSIONS; index++) begin
      int dc_position;
      int burst;
      int position;
      x = next_input(index);
      early_errors = index % 3 == 2;
      burst = overload_burst(index);
      position = (index - ENDS_END) % OVERLOAD_SPAN;
      if (burst >= 0 && position == 0)
        overloads_before = monitor.overloads;
      @(posedge valid);
      #1 check_code(index);

      dc_position = (index - SPREAD) % (DC_SETTLE + DC_AVERAGED);
      if (index >= SPREAD && index < DC_END && dc_position == DC_SETTLE)
        code_sum = 0.0;
      if (index >= SPREAD && index < DC_END && dc_position >= DC_SETTLE)
        code_sum += code;
      if (index >= SPREAD && index < DC_END && dc_position == DC_SETTLE + DC_AVERAGED - 1)
        check_mean((index - SPREAD) / (DC_SETTLE + DC_AVERAGED), code_sum / DC_AVERAGED);
      check_end_ramp(index);

      // The monitor counts a code at an end 1 ns after the edge too, so the
      // count is read a little later.
      #1;
      if (burst >= 0) begin
        check_recovery(index, position, burst);
        if (position == OVERLOAD_SPAN - 1)
          check_overload_count(burst, monitor.overloads - overloads_before);
      end
    end

    repeat (8) @(posedge clk);
    if (monitor.conversions < checked) begin
      code_failures++;
      $display("FAIL the monitor saw %0d whole frames for %0d codes", monitor.conversions, checked);
    end
    $display("checked = %0d", checked);
    $display("overloads = %0d", monitor.overloads);
    $display("held_cycles = %0d", monitor.held_cycles);
    $display("recovery_checked = %0d", recovery_checked);
    $display("end_ramp_checked = %0d", end_checked);
    $display("failures = %0d", monitor.failures + code_failures + dc_failures + overload_failures + end_failures);
    $display("unknown_outputs = %0d", monitor.unknowns);
    $finish;
  end

  initial begin
    #(PERIOD * 32 * (CONVERSIONS + 4));
    $display("FAIL timeout");
    $finish;
  end

endmodule

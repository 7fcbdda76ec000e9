// Behavioural converter around nilshape_ctrl: DAC, comparator and loop filter

`timescale 1ns / 1ps

module nilshape_converter #(
  parameter real PERIOD = 31.25
) (
  input  real         x,
  input  bit          early_errors,
  input  logic        toprst,
  input  logic        cmpclk,
  input  logic        ampen,
  input  logic        resrst,
  input  logic        int1,
  input  logic        int2,
  input  logic        lfrst,
  input  logic [10:0] up,
  input  logic [10:0] dn,
  output logic        dec,
  output real         sensed_at_sample
);

  // Voltages are in LSB at the input, with 527.5 at zero differential input.
  // The amplifier integrates the top-plate residue onto CRES for as long as
  // AMPEN is high, so two periods give the gain of 17 we aim at. Each CRES
  // slice shares charge with CINT1 (a1 = 1/4) and then CINT2 with its Cp
  // (a2 = 25/(25 + 150 + 16.7)), and the two reversed slices put twice the
  // CINT2 state on the comparator. The comparator side follows the top plates
  // by K = 150/(150 + 16.7) through CINT2 against Cp, and follows them
  // exactly while LFRST joins the two. The amplifier clips at 100 LSB, as the
  // real one saturates, so that inputs beyond the ends do not wind the loop
  // up.
  localparam real GAIN_PER_NS = 17.0 / (2 * PERIOD);
  localparam real A1          = 0.25;
  localparam real A2          = 25.0 / (25.0 + 150.0 + 16.7);
  localparam real K           = 150.0 / (150.0 + 16.7);
  localparam real AMP_LIMIT   = 100.0;
  // time the top-plate switches take to bring the plates to VCM
  localparam real TOP_SETTLE  = 1.0;

  real sampled   = 527.5;
  real cres      = 0.0;
  real cint1     = 0.0;
  real cint2     = 0.0;
  real amp_start = -1.0;
  bit  top_at_vcm = 1'b1;

  initial dec = 1'b0;

  function automatic real dac_level(input logic [10:0] rise, input logic [10:0] fall);
    int weights [11] = '{1, 2, 4, 8, 16, 32, 32, 64, 128, 256, 512};
    dac_level = 527.5;
    for (int i = 0; i < 11; i++) begin
      if (rise[i])
        dac_level += weights[i] / 2.0;
      if (fall[i])
        dac_level -= weights[i] / 2.0;
    end
  endfunction

  // The loop's share of the comparator input, referred to the top plates
  function automatic real loop_input();
    loop_input = 2.0 * cint2 / K;
  endfunction

  // Top-plate difference, referred to the input
  function automatic real top_plates();
    top_plates = top_at_vcm ? 0.0 : sampled - dac_level(up, dn);
  endfunction

  // Sampling
  // CINT2 has taken its last charge in INT2, so the loop's share of the
  // comparator input holds from here to the last decision.
  always @(negedge toprst) begin
    sampled = x;
    top_at_vcm = 1'b0;
    sensed_at_sample = x + loop_input();
  end

  always @(posedge toprst)
    #(TOP_SETTLE) top_at_vcm = 1'b1;

  // Under reset and an overload hold the amplifier runs into its shorted
  // outputs, so only a window that opens with RESRST low charges CRES.
  always @(posedge ampen)
    amp_start = resrst === 1'b0 ? $realtime : -1.0;

  // AMPEN also falls from x when reset is first asserted, before any window.
  always @(negedge ampen) begin
    if (resrst !== 1'b1 && amp_start >= 0.0) begin
      cres += GAIN_PER_NS * ($realtime - amp_start) * (sampled - dac_level(up, dn));
      if (cres > AMP_LIMIT)
        cres = AMP_LIMIT;
      if (cres < -AMP_LIMIT)
        cres = -AMP_LIMIT;
    end
  end

  always @(posedge resrst) begin
    cres = 0.0;
    amp_start = -1.0;
  end

  always @(posedge lfrst) begin
    cint1 = 0.0;
    cint2 = 0.0;
  end

  // LFRST leaves the comparator side at the top-plate difference, and the
  // plates' later return to VCM takes only K of it away.
  always @(negedge lfrst)
    if (lfrst === 1'b0)
      cint2 = (1.0 - K) * top_plates() / 2.0;

  always @(posedge int1) begin
    cint1 = A1 * cres + (1.0 - A1) * cint1;
    cres = cint1;
  end

  always @(posedge int2) begin
    cint2 = A2 * cres + (1.0 - A2) * cint2;
    cres = cint2;
  end

  // Comparator
  // With early_errors set, the first five decisions come out wrong whenever
  // the input is within 12 LSB of the DAC level. The redundant weight covers
  // 16 LSB, so the code must still land within half an LSB.
  always @(posedge cmpclk) begin
    real         level;
    real         sensed;
    bit          decision;
    logic [10:0] decided;
    level = dac_level(up, dn);
    sensed = sampled + loop_input();
    decision = sensed > level;
    decided = up | dn;
    if (early_errors && $countones(decided) < 5 && (sensed - level < 12.0 && level - sensed < 12.0))
      decision = !decision;
    #2 dec = decision;
  end

endmodule

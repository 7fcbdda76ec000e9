// Reference frame of nilshape_ctrl, checked after every clock edge and reset

`timescale 1ns / 1ps

module nilshape_frame_monitor #(
  parameter int AMP_CYCLES = 2
) (
  input logic        clk,
  input logic        rst_n,
  input logic        dec,
  input logic        track,
  input logic        toprst,
  input logic        cmpclk,
  input logic        ampen,
  input logic        resrst,
  input logic        int1,
  input logic        int2,
  input logic        lfrst,
  input logic [10:0] up,
  input logic [10:0] dn,
  input logic [10:0] code,
  input logic        valid
);

  localparam int RESRST_FIRST   = 10;
  localparam int FIRST_DECISION = 13;
  localparam int LAST_DECISION  = 23;
  localparam int AMP_FIRST      = 24;
  localparam int INT1_CYCLE     = AMP_FIRST + AMP_CYCLES + 1;
  localparam int MAX_MESSAGES   = 40;

  int failures    = 0;
  int unknowns    = 0;
  int conversions = 0;
  int overloads   = 0;
  int held_cycles = 0;

  // Model state. cycle is -1 from reset until the synchroniser lets go.
  int          cycle       = -1;
  int          half        = 0;
  int          sync_edges  = 0;
  bit          whole_frame = 0;
  logic [10:0] decisions   = '0;
  logic [10:0] expected_code = '0;

  // Whether the latest code was 0 or 1055, which changes at the start of
  // cycle 24
  bit overload_latest = 0;

  function automatic int weighted(input logic [10:0] bits);
    int weights [11] = '{1, 2, 4, 8, 16, 32, 32, 64, 128, 256, 512};
    weighted = 0;
    for (int i = 0; i < 11; i++)
      if (bits[i])
        weighted += weights[i];
  endfunction

  function automatic logic [10:0] decided_mask(input int cycle_now, input int half_now);
    int count;
    if (cycle_now < FIRST_DECISION)
      count = 0;
    else if (cycle_now <= LAST_DECISION)
      count = cycle_now - FIRST_DECISION + half_now;
    else if (cycle_now == 31 && half_now == 1)
      count = 0;
    else
      count = 11;
    decided_mask = count == 0 ? 11'd0 : 11'h7ff << (11 - count);
  endfunction

  task automatic report(input string what);
    failures++;
    if (failures <= MAX_MESSAGES)
      $display("FAIL %.3f ns cycle %0d half %0d: %s", $realtime, cycle, half, what);
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic expected);
    if (actual !== expected)
      report($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  task automatic expect_bus(input string name, input logic [10:0] actual, input logic [10:0] expected);
    if (actual !== expected)
      report($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  // The loop filter is held from cycle 24 of a conversion whose code is 0 or
  // 1055 to cycle 24 of the next conversion whose code lies inside.
  function automatic bit held(input int cycle_now);
    held = cycle_now >= 0 && overload_latest;
  endfunction

  task automatic check_outputs();
    logic [41:0] all_outputs;
    logic [10:0] mask;
    bit          in_frame;
    bit          hold;

    // Icarus gets $isunknown of a concatenation wrong, so it goes through a
    // variable.
    all_outputs = {track, toprst, cmpclk, ampen, resrst, int1, int2, lfrst, up, dn, code, valid};
    if ($isunknown(all_outputs)) begin
      unknowns++;
      report("unknown output");
    end

    in_frame = cycle >= 0;
    mask = in_frame ? decided_mask(cycle, half) : 11'd0;
    hold = held(cycle);

    expect_bit("track",  track,  !in_frame || cycle < 12 || (cycle == 12 && half == 0));
    expect_bit("toprst", toprst, !in_frame || cycle < 12);
    expect_bit("cmpclk", cmpclk, in_frame && cycle >= FIRST_DECISION && cycle <= LAST_DECISION && half == 0);
    expect_bit("resrst", resrst, !in_frame || hold || (cycle >= RESRST_FIRST && cycle <= LAST_DECISION));
    expect_bit("ampen",  ampen,  !in_frame || hold || (cycle >= AMP_FIRST && cycle < AMP_FIRST + AMP_CYCLES));
    expect_bit("int1",   int1,   in_frame && !hold && cycle == INT1_CYCLE);
    expect_bit("int2",   int2,   in_frame && !hold && cycle >= 6 && cycle <= 8);
    expect_bit("lfrst",  lfrst,  !in_frame || hold);
    expect_bus("up",     up,     decisions & mask);
    expect_bus("dn",     dn,     ~decisions & mask);
    expect_bit("valid",  valid,  in_frame && cycle == AMP_FIRST);
    expect_bus("code",   code,   expected_code);
  endtask

  // Reset
  always @(negedge rst_n) begin
    cycle = -1;
    sync_edges = 0;
    whole_frame = 0;
    expected_code = '0;
    overload_latest = 0;
    #0.1 check_outputs();
  end

  // Rising edge
  always @(posedge clk) begin
    half = 0;
    if (!rst_n) begin
      sync_edges = 0;
    end else if (cycle < 0) begin
      sync_edges++;
      if (sync_edges == 2) begin
        cycle = 0;
        whole_frame = 1;
      end
    end else begin
      cycle = (cycle + 1) % 32;
      if (cycle == 0)
        whole_frame = 1;
    end

    if (cycle == AMP_FIRST) begin
      expected_code = weighted(decisions);
      overload_latest = expected_code == 0 || expected_code == 1055;
    end

    #1 check_outputs();
    if (cycle == AMP_FIRST && whole_frame)
      conversions++;
    if (cycle == AMP_FIRST && overload_latest)
      overloads++;
    if (held(cycle))
      held_cycles++;
  end

  // Falling edge
  always @(negedge clk) begin
    half = 1;
    if (cycle >= FIRST_DECISION && cycle <= LAST_DECISION)
      decisions[LAST_DECISION - cycle] = dec;
    #1 check_outputs();
  end

endmodule

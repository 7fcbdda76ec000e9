// SAR and loop-phase control of nilshape, one conversion every 32 clock cycles.
// A free-running cycle counter times every phase output, and the SAR takes one
// comparator decision on each falling edge of cycles 13 to 23 and registers the
// code at the start of cycle 24. Reset is asserted asynchronously, released on
// the clock, and holds the frame in track with every loop-filter capacitor
// shorted and the amplifier running into its shorted outputs. A code of 0 or
// 1055 does the same to the loop filter from cycle 24 until cycle 24 of the
// next conversion whose code lies inside. Only the synchroniser and the
// counter see every clock edge, and every other register sits behind a clock
// gate that passes only the edges on which it may change.

`timescale 1ns / 1ps
`default_nettype none

module nilshape_ctrl #(
  parameter int AMP_CYCLES = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        dec,
  output logic        track,
  output logic        toprst,
  output logic        cmpclk,
  output logic        ampen,
  output logic        resrst,
  output logic        int1,
  output logic        int2,
  output logic        lfrst,
  output logic [10:0] up,
  output logic [10:0] dn,
  output logic [10:0] code,
  output logic        valid
);

  // Frame
  localparam int FRAME_CYCLES   = 32;
  localparam int INT2_FIRST     = 6;
  localparam int INT2_LAST      = 8;
  localparam int SAMPLE_CYCLE   = 12;
  localparam int RESRST_FIRST   = 10;
  localparam int FIRST_DECISION = 13;
  localparam int LAST_DECISION  = 23;
  localparam int AMP_FIRST      = 24;
  localparam int INT1_CYCLE     = AMP_FIRST + AMP_CYCLES + 1;

  // RESRST shorts the amplifier's outputs from two cycles before the sampling
  // edge, one cycle after INT2, so that they are equal when the top plates
  // start to float. Shorted after the sampling edge, their difference (left by
  // the last DAC move, the start move or the last window) went into the top
  // plates through the input devices' gate-drain capacitance.
  if (RESRST_FIRST <= INT2_LAST + 1 || RESRST_FIRST >= SAMPLE_CYCLE) begin : resrst_check
    $error("RESRST must rise between INT2 and the sampling edge");
  end

  // INT1 waits one idle cycle after the amplifier window so that the
  // amplifier's enable switches are open before CRES meets CINT1.
  if (AMP_CYCLES < 1 || INT1_CYCLE > FRAME_CYCLES - 1) begin : amp_cycles_check
    $error("AMP_CYCLES leaves no room for INT1 in the frame");
  end

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign running = reset_sync[1];

  // Cycle counter
  logic [4:0] cycle;
  logic [4:0] next_cycle;

  assign next_cycle = cycle + 5'd1;

  always_ff @(posedge clk or negedge running)
    if (!running)
      cycle <= '0;
    else
      cycle <= next_cycle;

  // Clock gates
  // Falling-edge registers take a gate that passes the high half of the
  // cycles they need, and move on the falling edge that ends it. A gate on
  // the inverted clock would be simpler, but the flow's clock tree synthesis
  // does not trace a clock through an inverter into a gate and leaves such a
  // gated net unbuffered.
  localparam int SAR_BITS       = LAST_DECISION - FIRST_DECISION + 1;
  localparam int BITS_PER_GATE  = 4;
  localparam int SAR_GATES      = (SAR_BITS + BITS_PER_GATE - 1) / BITS_PER_GATE;

  logic [SAR_GATES-1:0] sar_enable;
  logic [SAR_GATES-1:0] sar_clock;
  logic                 code_enable;
  logic                 code_clock;
  logic                 phase_enable;
  logic                 phase_clock;
  logic                 fall_enable;
  logic                 fall_clock;

  // SAR gates, four decisions each, open for their decisions and the clear
  for (genvar g = 0; g < SAR_GATES; g++) begin : sar_gates
    localparam int LAST  = LAST_DECISION - g * BITS_PER_GATE;
    localparam int FIRST = LAST - BITS_PER_GATE + 1 > FIRST_DECISION ? LAST - BITS_PER_GATE + 1 : FIRST_DECISION;

    assign sar_enable[g] = (next_cycle >= FIRST && next_cycle <= LAST) || next_cycle == FRAME_CYCLES - 1;
    nilshape_clock_gate gate (.clock(clk), .enable(sar_enable[g]), .gated(sar_clock[g]));
  end

  assign code_enable = next_cycle == AMP_FIRST;

  // Every edge on which a rising-edge phase, VALID or the hold can change. The
  // reset values are those of cycle 0, so the first frame after release needs
  // no edge of its own.
  assign phase_enable = next_cycle == 0 || next_cycle == INT2_FIRST || next_cycle == INT2_LAST + 1
                     || next_cycle == SAMPLE_CYCLE || next_cycle == RESRST_FIRST
                     || next_cycle == AMP_FIRST || next_cycle == AMP_FIRST + 1
                     || next_cycle == AMP_FIRST + AMP_CYCLES
                     || next_cycle == INT1_CYCLE || next_cycle == (INT1_CYCLE + 1) % FRAME_CYCLES;

  // TRACK's hold moves on the falling edge of cycles 0 and 12 and the
  // comparator clock enable on that of cycles 12 and 23.
  assign fall_enable = next_cycle == 0 || next_cycle == SAMPLE_CYCLE || next_cycle == LAST_DECISION;

  nilshape_clock_gate code_gate  (.clock(clk), .enable(code_enable), .gated(code_clock));
  nilshape_clock_gate phase_gate (.clock(clk), .enable(phase_enable), .gated(phase_clock));
  nilshape_clock_gate fall_gate  (.clock(clk), .enable(fall_enable), .gated(fall_clock));

  // Overload hold
  // D is 0 exactly when every decision was 0 and 1055 when every one was 1.
  // The hold is decided afresh at the start of every amplifier window. Held,
  // the next search sees the top plates through LFRST and gives the code of a
  // plain SAR. The hold may end only there, where the top plates carry that
  // search's residue of an LSB or less: LFRST opened at any other top-plate
  // difference leaves the comparator side (1 - k) of it, a tenth, once the
  // plates return to VCM.
  logic out_of_range;
  logic hold;
  logic next_hold;

  assign out_of_range = up == '0 || up == '1;
  assign next_hold = next_cycle == AMP_FIRST ? out_of_range : hold;

  assign lfrst = !running || hold;

  // Rising-edge phases and overload state
  logic resrst_phase;
  logic ampen_phase;

  always_ff @(posedge phase_clock or negedge running)
    if (!running) begin
      toprst       <= 1'b1;
      int2         <= 1'b0;
      resrst_phase <= 1'b0;
      ampen_phase  <= 1'b0;
      int1         <= 1'b0;
      hold         <= 1'b0;
      valid        <= 1'b0;
    end else begin
      toprst       <= next_cycle < SAMPLE_CYCLE;
      int2         <= !next_hold && next_cycle >= INT2_FIRST && next_cycle <= INT2_LAST;
      resrst_phase <= next_hold || next_cycle >= RESRST_FIRST && next_cycle <= LAST_DECISION;
      ampen_phase  <= next_hold || next_cycle >= AMP_FIRST && next_cycle < AMP_FIRST + AMP_CYCLES;
      int1         <= !next_hold && next_cycle == INT1_CYCLE;
      hold         <= next_hold;
      valid        <= next_cycle == AMP_FIRST;
    end

  // RESRST and AMPEN rise at once under reset and drop on the release edge,
  // which is the start of cycle 0.
  assign resrst = resrst_phase || !running;

  // The amplifier also runs, into its shorted outputs, while the loop filter
  // is held. Left off, its floating internal nodes drift, and at ff_hot the
  // first conversion after a long reset then saw 2% more top-plate
  // capacitance from its input devices. The hold is part of ampen_phase, so
  // AMPEN stays high without a glitch when a hold ends in the window.
  assign ampen = ampen_phase || !running;

  // Falling-edge phases
  logic track_hold;
  logic cmpclk_enable;

  always_ff @(negedge fall_clock or negedge running)
    if (!running) begin
      track_hold    <= 1'b1;
      cmpclk_enable <= 1'b0;
    end else begin
      track_hold    <= toprst;
      cmpclk_enable <= next_cycle >= FIRST_DECISION && next_cycle <= LAST_DECISION;
    end

  // TRACK falls half a clock after TOPRST so that the bottom plates leave VIN
  // only once the top plates float.
  assign track = toprst || track_hold;

  // The enable only changes while clk is low, so CMPCLK is free of glitches
  // without a latch.
  assign cmpclk = clk && cmpclk_enable;

  // SAR register and DAC
  // Bit i takes its decision in cycle 23 - i. Every bit goes back to the
  // start state in cycle 31, half a clock before TRACK rises, when the
  // residue has left the top plates.
  for (genvar i = 0; i < SAR_BITS; i++) begin : sar_bits
    always_ff @(negedge sar_clock[i / BITS_PER_GATE] or negedge running)
      if (!running) begin
        up[i] <= 1'b0;
        dn[i] <= 1'b0;
      end else if (cycle == FRAME_CYCLES - 1) begin
        up[i] <= 1'b0;
        dn[i] <= 1'b0;
      end else if (cycle == LAST_DECISION - i) begin
        up[i] <= dec;
        dn[i] <= !dec;
      end
  end

  // Output code
  // Weights by index 10..0 are 512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1, so
  // index 5 is the redundant one and adds 32 as well.
  always_ff @(posedge code_clock or negedge running)
    if (!running)
      code <= '0;
    else
      code <= {up[10:6], up[4:0]} + {up[5], 5'd0};

endmodule

// Clock gate with the function of the kit's sg13g2_lgcp_1: the enable is
// latched while clock is low and the clock passes while it is high. The flow
// defines KIT_CLOCK_GATE to place the kit's cell, and simulation and the plain
// synthesis check use the latch and the AND.
module nilshape_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef KIT_CLOCK_GATE
  sg13g2_lgcp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic latched;

  always_latch
    if (!clock)
      latched = enable;

  assign gated = clock && latched;
`endif

endmodule

`default_nettype wire

// Row sequencer of the change-detection column. A row takes 50 clocks and a frame 240 rows. Within every
// row it samples the column for the DDS, steps the comparator threshold up and then down with a strobe for
// each latch, and drives the row lines of the active row (select, auto-zero, photodiode reset). The latch
// strobes stay low for the first two frames after reset, because the first stored frame is never reset.

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS = 240,
    parameter int ROW_CLOCKS = 50,
    parameter int ACTIVE_ROW = 0,
    parameter int IDLE_ROW = 1,
    parameter int BLANK_FRAMES = 2
) (
    input  logic clk,
    input  logic reset_n,
    output logic s,
    output logic cmp_hi,
    output logic cmp_lo,
    output logic pre,
    output logic cmp_en,
    output logic stb_p,
    output logic stb_m,
    output logic latch_rst_n,
    output logic rs,
    output logic az,
    output logic rst_n,
    output logic idle_rst_n
);

  localparam int ClockBits = $clog2(ROW_CLOCKS);
  localparam int RowBits = $clog2(ROWS);
  localparam int FrameBits = $clog2(BLANK_FRAMES + 2);
  typedef logic [ClockBits-1:0] clock_t;
  typedef logic [RowBits-1:0] row_t;
  typedef logic [FrameBits-1:0] frame_t;

  // Clock positions within a row
  localparam clock_t LastClock = clock_t'(ROW_CLOCKS - 1);
  localparam clock_t HighStep = clock_t'(4);
  localparam clock_t PlusStrobe = clock_t'(14);
  localparam clock_t LowStep = clock_t'(17);
  localparam clock_t MinusStrobe = clock_t'(27);
  localparam clock_t RestStep = clock_t'(30);
  localparam clock_t ZeroStart = clock_t'(31);
  localparam clock_t ZeroEnd = clock_t'(37);
  localparam clock_t SampleEnd = clock_t'(38);
  localparam clock_t ResetStart = clock_t'(39);
  localparam clock_t ResetEnd = clock_t'(43);
  localparam row_t LastRow = row_t'(ROWS - 1);
  localparam row_t ActiveRow = row_t'(ACTIVE_ROW);
  localparam row_t IdleRow = row_t'(IDLE_ROW);
  localparam frame_t Unblanked = frame_t'(BLANK_FRAMES + 1);

  clock_t clock_count, next_clock;
  row_t row, next_row;
  frame_t frames_started, next_frames;

  // Counters, one step ahead of the outputs. The first clock after reset starts frame 0 and counts it.
  always_comb begin
    next_clock = clock_count + 1'b1;
    next_row = row;
    next_frames = frames_started;
    if (clock_count == LastClock) begin
      next_clock = '0;
      next_row = (row == LastRow) ? '0 : row + 1'b1;
      if (row == LastRow && frames_started != Unblanked) next_frames = frames_started + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      clock_count <= LastClock;
      row <= LastRow;
      frames_started <= '0;
    end else begin
      clock_count <= next_clock;
      row <= next_row;
      frames_started <= next_frames;
    end
  end

  // Registered line decode, so no line glitches
  logic active, idle;
  assign active = (next_row == ActiveRow);
  assign idle = (next_row == IdleRow);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      s <= 1'b0;
      cmp_hi <= 1'b0;
      cmp_lo <= 1'b0;
      pre <= 1'b0;
      cmp_en <= 1'b0;
      latch_rst_n <= 1'b0;
      rs <= 1'b0;
      az <= 1'b0;
      rst_n <= 1'b1;
      idle_rst_n <= 1'b1;
    end else begin
      s <= next_clock < SampleEnd;
      cmp_hi <= next_clock >= HighStep && next_clock < LowStep;
      cmp_lo <= next_clock >= LowStep && next_clock < RestStep;
      pre <= next_clock == HighStep || next_clock == LowStep;
      cmp_en <= next_clock >= HighStep && next_clock < RestStep;
      latch_rst_n <= 1'b1;
      rs <= active;
      az <= active && next_clock >= ZeroStart && next_clock < ZeroEnd;
      rst_n <= !(active && next_clock >= ResetStart && next_clock < ResetEnd);
      idle_rst_n <= !(idle && next_clock >= ResetStart && next_clock < ResetEnd);
    end
  end

  // The strobes are retimed to the falling clock edge, half a clock early, so that each latch has closed
  // before the threshold step and precharge of the same rising edge reach the comparator output.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      stb_p <= 1'b0;
      stb_m <= 1'b0;
    end else begin
      stb_p <= frames_started == Unblanked && clock_count >= PlusStrobe && clock_count < LowStep - 1'b1;
      stb_m <= frames_started == Unblanked && clock_count >= MinusStrobe && clock_count < RestStep - 1'b1;
    end
  end

endmodule

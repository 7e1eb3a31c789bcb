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

  // Clock positions within a row
  localparam int SampleEnd = 38;
  localparam int HighStep = 4;
  localparam int LowStep = 17;
  localparam int RestStep = 30;
  localparam int PlusStrobe = 15;
  localparam int MinusStrobe = 28;
  localparam int ZeroStart = 31;
  localparam int ZeroEnd = 37;
  localparam int ResetStart = 39;
  localparam int ResetEnd = 43;

  logic [$clog2(ROW_CLOCKS)-1:0] clock_count, next_clock;
  logic [$clog2(ROWS)-1:0] row, next_row;
  logic [$clog2(BLANK_FRAMES + 2)-1:0] frames_started, next_frames;

  // Counters, one step ahead of the outputs. The first clock after reset starts frame 0 and counts it.
  always_comb begin
    next_clock = clock_count;
    next_row = row;
    next_frames = frames_started;
    if (clock_count == ROW_CLOCKS - 1) begin
      next_clock = '0;
      if (row == ROWS - 1) begin
        next_row = '0;
        if (frames_started != BLANK_FRAMES + 1) next_frames = frames_started + 1'b1;
      end else begin
        next_row = row + 1'b1;
      end
    end else begin
      next_clock = clock_count + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      clock_count <= ROW_CLOCKS - 1;
      row <= ROWS - 1;
      frames_started <= '0;
    end else begin
      clock_count <= next_clock;
      row <= next_row;
      frames_started <= next_frames;
    end
  end

  // Registered line decode, so no line glitches
  logic active, idle;
  assign active = (next_row == ACTIVE_ROW);
  assign idle = (next_row == IDLE_ROW);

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
  // before the threshold step and precharge of the same clock edge reach the comparator output.
  logic strobes_enabled;
  assign strobes_enabled = (frames_started == BLANK_FRAMES + 1);

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      stb_p <= 1'b0;
      stb_m <= 1'b0;
    end else begin
      stb_p <= strobes_enabled && clock_count >= PlusStrobe - 1 && clock_count < LowStep - 1;
      stb_m <= strobes_enabled && clock_count >= MinusStrobe - 1 && clock_count < RestStep - 1;
    end
  end

endmodule

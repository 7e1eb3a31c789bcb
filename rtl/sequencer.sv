// Row sequencer of the change-detection column. Every row slot takes 50 clocks, in which the column
// samples the pixel for the DDS and steps the comparator threshold up and down with a strobe for each
// latch, while the read row gets its select, auto-zero and reset pulse. A frame reads 240 rows and may
// idle for more slots, and a row is held in reset after its read until `exposure` rows before its next
// read. The strobes stay low for two frames after reset and after a change of exposure.

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS = 240,
    parameter int ROW_CLOCKS = 50,
    parameter int MIN_EXPOSURE = 16,
    parameter int BLANK_FRAMES = 2
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [9:0] exposure,
    input  logic [9:0] frame_rows,
    output logic       s,
    output logic       cmp_hi,
    output logic       cmp_lo,
    output logic       pre,
    output logic       cmp_en,
    output logic       stb_p,
    output logic       stb_m,
    output logic       latch_rst_n,
    output logic [7:0] read_row,
    output logic       rs,
    output logic       az,
    output logic       read_reset,
    output logic [7:0] hold_row,
    output logic       hold_pulse,
    output logic [7:0] release_row,
    output logic       release_pulse
);

  localparam int ClockBits = $clog2(ROW_CLOCKS);
  typedef logic [ClockBits-1:0] clock_t;
  typedef logic [9:0] slot_t;
  typedef logic [1:0] blank_t;

  // Clock positions within a row
  localparam clock_t LastClock = clock_t'(ROW_CLOCKS - 1);
  localparam clock_t LatchResetEnd = clock_t'(2);
  localparam clock_t HighStep = clock_t'(4);
  localparam clock_t PlusStrobe = clock_t'(14);
  localparam clock_t LowStep = clock_t'(17);
  // col_cmp carries 240 pixels (about 1.6 pF), and the replica slews it from ground in about 2.5 clocks
  localparam clock_t PrechargeClocks = clock_t'(3);
  localparam clock_t MinusStrobe = clock_t'(27);
  localparam clock_t RestStep = clock_t'(30);
  localparam clock_t ZeroStart = clock_t'(31);
  localparam clock_t ZeroEnd = clock_t'(37);
  localparam clock_t SampleEnd = clock_t'(38);
  localparam clock_t ResetStart = clock_t'(39);
  localparam clock_t ResetEnd = clock_t'(43);

  localparam slot_t ReadSlots = slot_t'(ROWS);
  localparam slot_t ShortestExposure = slot_t'(MIN_EXPOSURE);
  localparam blank_t Blanked = blank_t'(BLANK_FRAMES);
  localparam blank_t AfterReset = blank_t'(BLANK_FRAMES + 1);

  clock_t clock_count, next_clock;
  slot_t slot, next_slot;
  slot_t frame_length, frame_exposure;
  slot_t length_taken, exposure_taken;
  blank_t blank;
  logic frame_start, reading_next, changed;

  // Counters, one step ahead of the outputs. The first clock after reset starts a frame.
  always_comb begin
    next_clock = clock_count + 1'b1;
    next_slot = slot;
    frame_start = 1'b0;
    if (clock_count == LastClock) begin
      next_clock = '0;
      if (slot + 1'b1 == frame_length) begin
        next_slot = '0;
        frame_start = 1'b1;
      end else begin
        next_slot = slot + 1'b1;
      end
    end
  end

  assign reading_next = next_slot < ReadSlots;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      clock_count <= LastClock;
      slot <= ReadSlots - 1'b1;
    end else begin
      clock_count <= next_clock;
      slot <= next_slot;
    end
  end

  // Frame settings, clamped
  always_comb begin
    length_taken = frame_rows < ReadSlots ? ReadSlots : frame_rows;
    exposure_taken = exposure;
    if (exposure < ShortestExposure) exposure_taken = ShortestExposure;
    if (exposure > length_taken) exposure_taken = length_taken;
  end

  // The frame right after reset has nothing to compare, so it never counts as a change
  assign changed = blank != AfterReset && exposure_taken != frame_exposure;

  // Settings of the running frame, and the frames still blanked, this one included
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      frame_length <= ReadSlots;
      frame_exposure <= ReadSlots;
      blank <= AfterReset;
    end else if (frame_start) begin
      frame_length <= length_taken;
      frame_exposure <= exposure_taken;
      if (blank == AfterReset || changed) blank <= Blanked;
      else if (blank != '0) blank <= blank - 1'b1;
    end
  end

  // Release pointer. Slot k of a frame of F rows releases the row read E rows later, row k + E in this
  // frame or row k + E - F in the next, so every row is released once a frame. Both are (k + E) mod F,
  // counted from E at the frame start, and a count of 240 or more releases nothing. With E = F a row is
  // released at clock 43 of its own read, the end of its reset pulse, and never held.
  slot_t release_slot, release_next;

  assign release_next = release_slot + 1'b1;
  assign release_row = release_slot[7:0];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) release_slot <= '0;
    else if (frame_start) release_slot <= exposure_taken == length_taken ? '0 : exposure_taken;
    else if (clock_count == LastClock) release_slot <= release_next == frame_length ? '0 : release_next;
  end

  // Registered line decode, so no line glitches. Idle slots leave every line at its end-of-row level.
  // The hold and release addresses settle a clock before their pulses and stay until after them, so a
  // row driver's latch never sees a pulse while its address moves. The release address is the pointer
  // itself and means nothing without its pulse.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      s <= 1'b0;
      cmp_hi <= 1'b0;
      cmp_lo <= 1'b0;
      pre <= 1'b0;
      cmp_en <= 1'b0;
      latch_rst_n <= 1'b0;
      read_row <= '0;
      rs <= 1'b0;
      az <= 1'b0;
      read_reset <= 1'b0;
      hold_row <= '0;
      hold_pulse <= 1'b0;
      release_pulse <= 1'b0;
    end else begin
      s <= reading_next && next_clock < SampleEnd;
      cmp_hi <= reading_next && next_clock >= HighStep && next_clock < LowStep;
      cmp_lo <= reading_next && next_clock >= LowStep && next_clock < RestStep;
      pre <= reading_next && ((next_clock >= HighStep && next_clock < HighStep + PrechargeClocks) ||
                              (next_clock >= LowStep && next_clock < LowStep + PrechargeClocks));
      cmp_en <= reading_next && next_clock >= HighStep && next_clock < RestStep;

      // An exposure change clears the latches before the first strobe of the frame
      if (frame_start) latch_rst_n <= !changed;
      else if (next_clock == LatchResetEnd) latch_rst_n <= 1'b1;

      // Read row
      if (reading_next && next_clock == '0) read_row <= next_slot[7:0];
      rs <= reading_next;
      az <= reading_next && next_clock >= ZeroStart && next_clock < ZeroEnd;
      read_reset <= reading_next && next_clock >= ResetStart && next_clock < ResetEnd;

      // Hold from clock 50, after the DDS read, unless the exposure is the whole frame
      if (reading_next && next_clock == LastClock) hold_row <= read_row;
      hold_pulse <= clock_count == LastClock && slot < ReadSlots && frame_exposure != frame_length;

      release_pulse <= release_slot < ReadSlots && next_clock == ResetEnd;
    end
  end

  // The strobes are retimed to the falling clock edge, half a clock early, so that each latch has closed
  // before the threshold step and precharge of the same rising edge reach the comparator output.
  logic comparing;

  assign comparing = blank == '0 && slot < ReadSlots;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      stb_p <= 1'b0;
      stb_m <= 1'b0;
    end else begin
      stb_p <= comparing && clock_count >= PlusStrobe && clock_count < LowStep - 1'b1;
      stb_m <= comparing && clock_count >= MinusStrobe && clock_count < RestStep - 1'b1;
    end
  end

endmodule

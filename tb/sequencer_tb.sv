// Self-checking testbench of the row sequencer and its co-simulation wrapper against reference models

`timescale 1ns / 1ps

module sequencer_tb;

  // Row timing of the column
  localparam int Rows = 240;
  localparam int RowClocks = 50;
  localparam int FrameClocks = Rows * RowClocks;
  localparam int ActiveRow = 0;
  localparam int IdleRow = 1;
  localparam int BlankFrames = 2;
  localparam real PeriodNs = 1000.0 / 6.0;

  // Where the run goes
  localparam int FirstFrames = BlankFrames + 3;
  localparam int ResetRow = Rows / 2;
  localparam int ResetClock = 15;
  localparam int ResetClocks = 3;
  localparam int LaterFrames = BlankFrames + 1;
  localparam int ReportedMismatches = 5;

  localparam int Lines = 12;

  // Settings of the other runs
  localparam int LongFrame = 981;
  localparam int ShortExposure = 100;
  localparam int LongExposure = 500;
  localparam int ShortestExposure = 16;

  logic reset_n;
  logic [Lines-1:0] lines;

  // The co-simulation wrapper at its defaults, with its own 6 MHz clock, so its line order is checked too
  sequencer_cosim dut (
      .control({1'b0, reset_n}),
      .lines(lines)
  );

  wire clk = dut.clk;

  // Reference model of the default timing
  int edges;
  int failures = 0;

  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) edges <= 0;
    else edges <= edges + 1;
  end

  function automatic string name(int line);
    case (line)
      0: return "s";
      1: return "cmp_hi";
      2: return "cmp_lo";
      3: return "pre";
      4: return "cmp_en";
      5: return "stb_p";
      6: return "stb_m";
      7: return "latch_rst_n";
      8: return "rs";
      9: return "az";
      10: return "rst_n";
      default: return "idle_rst_n";
    endcase
  endfunction

  function automatic bit between(real at, real first, real last);
    return at >= first && at < last;
  endfunction

  // Lines expected at a point `fraction` of a clock after the rising edge, with `edges` rising edges
  // counted since reset was released. Before the first edge every line holds its reset level.
  function automatic logic [Lines-1:0] expected(int edges, real fraction);
    int clock, frame, row;
    real at;
    bit active, idle, unblanked;
    if (edges == 0) return 12'b0000_0000_0011;
    clock = edges - 1;
    frame = clock / FrameClocks;
    row = (clock / RowClocks) % Rows;
    at = (clock % RowClocks) + fraction;
    active = row == ActiveRow;
    idle = row == IdleRow;
    unblanked = frame >= BlankFrames;
    return {
      between(at, 0, 38),
      between(at, 4, 17),
      between(at, 17, 30),
      between(at, 4, 7) || between(at, 17, 20),
      between(at, 4, 30),
      unblanked && between(at, 14.5, 16.5),
      unblanked && between(at, 27.5, 29.5),
      1'b1,
      active,
      active && between(at, 31, 37),
      !(active && between(at, 39, 43)),
      !(idle && between(at, 39, 43))
    };
  endfunction

  task automatic compare(real fraction);
    logic [Lines-1:0] want;
    int clock, position;
    want = expected(edges, fraction);
    clock = edges - 1;
    if (lines !== want)
      for (int line = 0; line < Lines; line++) begin
        position = Lines - 1 - line;
        if (lines[position] !== want[position]) begin
          failures++;
          if (failures <= ReportedMismatches && edges == 0)
            $display("mismatch in reset at %0.1f ns: %s = %b, expected %b", $realtime, name(line),
                     lines[position], want[position]);
          else if (failures <= ReportedMismatches)
            $display("mismatch in frame %0d row %0d clock %0.2f: %s = %b, expected %b", clock / FrameClocks,
                     (clock / RowClocks) % Rows, (clock % RowClocks) + fraction, name(line),
                     lines[position], want[position]);
        end
      end
  endtask

  // Sample a quarter clock after each edge, clear of every transition
  always @(posedge clk) begin
    #(PeriodNs / 4.0) compare(0.25);
    #(PeriodNs / 2.0) compare(0.75);
  end

  // Exposure changes on the wrapper's second control bit, with the active row at 0 and at 239
  logic modes_reset_n, changed_exposure;

  sequencer_cosim #(
      .EXPOSURE(Rows),
      .CHANGED_EXPOSURE(ShortestExposure)
  ) modes_row0 (
      .control({changed_exposure, modes_reset_n}),
      .lines()
  );

  sequencer_cosim #(
      .ACTIVE_ROW(239),
      .IDLE_ROW(0),
      .EXPOSURE(Rows),
      .CHANGED_EXPOSURE(ShortestExposure)
  ) modes_row239 (
      .control({changed_exposure, modes_reset_n}),
      .lines()
  );

  // Long frames, with an exposure shorter and one longer than the rows read
  logic long_reset_n;

  sequencer_cosim #(
      .IDLE_ROW(239),
      .FRAME_ROWS(LongFrame),
      .EXPOSURE(ShortExposure)
  ) long_short (
      .control({1'b0, long_reset_n}),
      .lines()
  );

  sequencer_cosim #(
      .ACTIVE_ROW(239),
      .IDLE_ROW(0),
      .FRAME_ROWS(LongFrame),
      .EXPOSURE(LongExposure)
  ) long_long (
      .control({1'b0, long_reset_n}),
      .lines()
  );

  // The sequencer alone, for frame lengths that change and for settings out of range
  logic direct_reset_n;
  logic [9:0] direct_exposure, direct_frame_rows;
  logic [7:0] direct_lines;
  logic [7:0] direct_read_row, direct_hold_row, direct_release_row;
  logic direct_rs, direct_az, direct_read_reset, direct_hold, direct_release;

  sequencer direct (
      .clk(clk),
      .reset_n(direct_reset_n),
      .exposure(direct_exposure),
      .frame_rows(direct_frame_rows),
      .s(direct_lines[7]),
      .cmp_hi(direct_lines[6]),
      .cmp_lo(direct_lines[5]),
      .pre(direct_lines[4]),
      .cmp_en(direct_lines[3]),
      .stb_p(direct_lines[2]),
      .stb_m(direct_lines[1]),
      .latch_rst_n(direct_lines[0]),
      .read_row(direct_read_row),
      .rs(direct_rs),
      .az(direct_az),
      .read_reset(direct_read_reset),
      .hold_row(direct_hold_row),
      .hold_pulse(direct_hold),
      .release_row(direct_release_row),
      .release_pulse(direct_release)
  );

  // Checks of every instance against the model of the whole sequencer
  `define COSIM_CHECK(CHECK, WRAPPER, ACTIVE, IDLE) \
    sequencer_check #(.NAME(`"WRAPPER`"), .ACTIVE_ROW(ACTIVE), .IDLE_ROW(IDLE)) CHECK ( \
        .clk(clk), \
        .reset_n(WRAPPER.reset_n), \
        .exposure(WRAPPER.exposure), \
        .frame_rows(WRAPPER.sequencer.frame_rows), \
        .column(WRAPPER.lines[11:4]), \
        .read_row(WRAPPER.read_row), \
        .rs(WRAPPER.rs), \
        .az(WRAPPER.az), \
        .read_reset(WRAPPER.read_reset), \
        .hold_row(WRAPPER.hold_row), \
        .hold_pulse(WRAPPER.hold_pulse), \
        .release_row(WRAPPER.release_row), \
        .release_pulse(WRAPPER.release_pulse), \
        .lines(WRAPPER.lines) \
    );

  `COSIM_CHECK(check_default, dut, 0, 1)
  `COSIM_CHECK(check_modes_row0, modes_row0, 0, 1)
  `COSIM_CHECK(check_modes_row239, modes_row239, 239, 0)
  `COSIM_CHECK(check_long_short, long_short, 0, 239)
  `COSIM_CHECK(check_long_long, long_long, 239, 0)

  sequencer_check #(
      .NAME("direct"),
      .DECODED(1'b0)
  ) check_direct (
      .clk(clk),
      .reset_n(direct_reset_n),
      .exposure(direct_exposure),
      .frame_rows(direct_frame_rows),
      .column(direct_lines),
      .read_row(direct_read_row),
      .rs(direct_rs),
      .az(direct_az),
      .read_reset(direct_read_reset),
      .hold_row(direct_hold_row),
      .hold_pulse(direct_hold),
      .release_row(direct_release_row),
      .release_pulse(direct_release),
      .lines('0)
  );

  // Stimulus of the default run
  bit default_done = 0;

  initial begin
    // The nonblocking write lands after every process waits on its edges, so the DUT sees the negedge
    reset_n <= 1'b0;
    repeat (ResetClocks) @(posedge clk);
    #(PeriodNs * 0.6) reset_n = 1'b1;

    // Into the middle of a frame and of a plus strobe, then reset between edges
    repeat (FirstFrames * FrameClocks + ResetRow * RowClocks + ResetClock + 1) @(posedge clk);
    #(PeriodNs * 0.4) reset_n = 1'b0;
    repeat (ResetClocks) @(posedge clk);
    #(PeriodNs * 0.6) reset_n = 1'b1;

    repeat (LaterFrames * FrameClocks + 2 * RowClocks) @(posedge clk);
    default_done = 1;
  end

  // Exposure changes, each made in mid-frame, so that it takes effect at the next frame start
  bit modes_done = 0;

  initial begin
    changed_exposure = 1'b0;
    modes_reset_n <= 1'b0;
    repeat (ResetClocks) @(posedge clk);
    #(PeriodNs * 0.6) modes_reset_n = 1'b1;

    // Shortest exposure from frame 4, the whole frame from frame 8, and the shortest again from frame 9,
    // while the change before still blanks
    wait (check_modes_row0.frame == 3 && check_modes_row0.slot == 100);
    #(PeriodNs * 0.4) changed_exposure = 1'b1;
    wait (check_modes_row0.frame == 7 && check_modes_row0.slot == 100);
    #(PeriodNs * 0.4) changed_exposure = 1'b0;
    wait (check_modes_row0.frame == 8 && check_modes_row0.slot == 50);
    #(PeriodNs * 0.4) changed_exposure = 1'b1;

    // Reset in mid-frame, then a change in the first frame after it
    wait (check_modes_row0.frame == 11 && check_modes_row0.slot == ResetRow &&
          check_modes_row0.clock == ResetClock);
    #(PeriodNs * 0.4) modes_reset_n = 1'b0;
    repeat (ResetClocks) @(posedge clk);
    #(PeriodNs * 0.6) modes_reset_n = 1'b1;
    wait (check_modes_row0.frame == 0 && check_modes_row0.slot == 60);
    #(PeriodNs * 0.4) changed_exposure = 1'b0;

    wait (check_modes_row0.frame == 4 && check_modes_row0.slot == 2);
    modes_done = 1;
  end

  // Long frames: two blanked and one compared, through to the next frame start
  bit long_done = 0;

  initial begin
    long_reset_n <= 1'b0;
    repeat (ResetClocks) @(posedge clk);
    #(PeriodNs * 0.6) long_reset_n = 1'b1;
    wait (check_long_short.frame == 3 && check_long_short.slot == 2);
    long_done = 1;
  end

  // Frame length changed alone, twice, then settings below and above their ranges
  bit direct_done = 0;

  initial begin
    direct_exposure = 10'(Rows);
    direct_frame_rows = 10'(Rows);
    direct_reset_n <= 1'b0;
    repeat (ResetClocks) @(posedge clk);
    #(PeriodNs * 0.6) direct_reset_n = 1'b1;

    wait (check_direct.frame == 2 && check_direct.slot == 100);
    #(PeriodNs * 0.4) direct_frame_rows = 10'(LongFrame);
    wait (check_direct.frame == 3 && check_direct.slot == 500);
    #(PeriodNs * 0.4) direct_frame_rows = 10'd300;

    // Clamped to 16 rows and 240 rows, then to the whole of a 250-row frame
    wait (check_direct.frame == 4 && check_direct.slot == 100);
    #(PeriodNs * 0.4) begin
      direct_exposure = 10'd5;
      direct_frame_rows = 10'd100;
    end
    wait (check_direct.frame == 7 && check_direct.slot == 100);
    #(PeriodNs * 0.4) begin
      direct_exposure = 10'd1000;
      direct_frame_rows = 10'd250;
    end

    wait (check_direct.frame == 11 && check_direct.slot == 2);
    direct_done = 1;
  end

  initial begin
    wait (default_done && modes_done && long_done && direct_done);
    #(PeriodNs * 0.9);
    $display("failures = %0d", failures + check_default.failures + check_modes_row0.failures +
             check_modes_row239.failures + check_long_short.failures + check_long_long.failures +
             check_direct.failures);
    $finish;
  end

endmodule


// Reference model of the sequencer's outputs and of the wrapper's decoded lines for one instance, and
// the row drivers of a whole array, driven by the instance's hold and release pulses, whose exposures
// are checked in every compared frame
module sequencer_check #(
    parameter string NAME = "sequencer",
    parameter int ACTIVE_ROW = 0,
    parameter int IDLE_ROW = 1,
    parameter bit DECODED = 1'b1
) (
    input logic clk,
    input logic reset_n,
    input logic [9:0] exposure,
    input logic [9:0] frame_rows,
    input logic [7:0] column,
    input logic [7:0] read_row,
    input logic rs,
    input logic az,
    input logic read_reset,
    input logic [7:0] hold_row,
    input logic hold_pulse,
    input logic [7:0] release_row,
    input logic release_pulse,
    input logic [11:0] lines
);

  localparam int Rows = 240;
  localparam int RowClocks = 50;
  localparam int ShortestExposure = 16;
  localparam int BlankFrames = 2;
  localparam real PeriodNs = 1000.0 / 6.0;
  localparam int ReportedMismatches = 5;

  // Position and settings of the current clock
  int edges = 0;
  int clock, slot, frame;
  int frame_length, frame_exposure;
  int blanked_frames;
  bit cleared;
  int released;

  // Pulses of the current clock and the clock before, and the model's own row drivers
  bit hold_now, hold_before;
  int hold_now_row, hold_before_row;
  bit release_now;
  bit held[Rows];

  int failures = 0;

  // The row whose release, E rows before its read, falls in this slot
  function automatic int released_in(int slot, int frame_length, int frame_exposure);
    for (int row = 0; row < Rows; row++)
      if ((row - frame_exposure + frame_length) % frame_length == slot) return row;
    return -1;
  endfunction

  task automatic start_frame(bit first);
    int length, taken;
    length = frame_rows < Rows ? Rows : frame_rows;
    taken = exposure < ShortestExposure ? ShortestExposure : exposure > length ? length : exposure;
    cleared = !first && taken != frame_exposure;
    if (first || cleared) blanked_frames = BlankFrames;
    else if (blanked_frames > 0) blanked_frames--;
    frame_length = length;
    frame_exposure = taken;
  endtask

  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      edges = 0;
      hold_now = 0;
      release_now = 0;
      for (int row = 0; row < Rows; row++) held[row] = 0;
    end else begin
      hold_before = hold_now;
      hold_before_row = hold_now_row;
      hold_now = edges > 0 && clock == RowClocks - 1 && slot < Rows && frame_exposure != frame_length;
      hold_now_row = slot;
      edges++;
      if (edges == 1) begin
        clock = 0;
        slot = 0;
        frame = 0;
        start_frame(1);
      end else if (++clock == RowClocks) begin
        clock = 0;
        if (++slot == frame_length) begin
          slot = 0;
          frame++;
          start_frame(0);
        end
      end
      if (clock == 0) released = released_in(slot, frame_length, frame_exposure);
      release_now = clock == 43 && released >= 0;
      if (hold_now) held[hold_now_row] = 1;
      if (release_now) held[released] = 0;
    end
  end

  function automatic bit between(real at, real first, real last);
    return at >= first && at < last;
  endfunction

  task automatic report(string what, string got, int want, real fraction);
    failures++;
    if (failures > ReportedMismatches) return;
    if (edges == 0)
      $display("mismatch in %s in reset at %0.1f ns: %s = %s, expected %0d", NAME, $realtime, what, got,
               want);
    else
      $display("mismatch in %s frame %0d slot %0d clock %0.2f: %s = %s, expected %0d", NAME, frame, slot,
               clock + fraction, what, got, want);
  endtask

  task automatic check_row(string what, logic [7:0] got, int want, real fraction);
    if ($isunknown(got) || got != want) report(what, $sformatf("%0d", got), want, fraction);
  endtask

  // Model against the instance: column lines, row enables and pulses, then the wrapper's row lines
  localparam int Checked = 17;

  function automatic string checked_name(int bit_index);
    case (bit_index)
      12: return "rs";
      13: return "az";
      14: return "read_reset";
      15: return "hold_pulse";
      16: return "release_pulse";
      8, 9, 10, 11: return {sequencer_tb.name(bit_index), " line"};
      default: return sequencer_tb.name(bit_index);
    endcase
  endfunction

  task automatic compare(real fraction);
    real at;
    bit reading, active, idle;
    logic [Checked-1:0] got, want;
    got = {release_pulse, hold_pulse, read_reset, az, rs, lines[0], lines[1], lines[2], lines[3], column[0],
           column[1], column[2], column[3], column[4], column[5], column[6], column[7]};
    if (edges == 0) begin
      want = 17'b00000_1100_0000_0000;
    end else begin
      at = clock + fraction;
      reading = slot < Rows;
      active = reading && slot == ACTIVE_ROW;
      idle = reading && slot == IDLE_ROW;
      want = {
        release_now,
        hold_now,
        reading && between(at, 39, 43),
        reading && between(at, 31, 37),
        reading,
        !(idle && between(at, 39, 43) || held[IDLE_ROW]),
        !(active && between(at, 39, 43) || held[ACTIVE_ROW]),
        active && between(at, 31, 37),
        active,
        !(cleared && slot == 0 && between(at, 0, 2)),
        blanked_frames == 0 && reading && between(at, 27.5, 29.5),
        blanked_frames == 0 && reading && between(at, 14.5, 16.5),
        reading && between(at, 4, 30),
        reading && (between(at, 4, 7) || between(at, 17, 20)),
        reading && between(at, 17, 30),
        reading && between(at, 4, 17),
        reading && between(at, 0, 38)
      };

      // Addresses, a clock either side of their pulses
      if (reading) check_row("read_row", read_row, slot, fraction);
      if (hold_now) check_row("hold_row", hold_row, hold_now_row, fraction);
      if (hold_before) check_row("hold_row", hold_row, hold_before_row, fraction);
      if (clock == RowClocks - 1 && reading && frame_exposure != frame_length)
        check_row("hold_row", hold_row, slot, fraction);
      if (released >= 0 && clock >= 42 && clock <= 44)
        check_row("release_row", release_row, released, fraction);
    end
    if (!DECODED) begin
      got[11:8] = '0;
      want[11:8] = '0;
    end
    if (got !== want)
      for (int index = 0; index < Checked; index++)
        if (got[index] !== want[index])
          report(checked_name(index), $sformatf("%b", got[index]), want[index], fraction);
  endtask

  // Row drivers of the whole array, from the instance's pulses. A row's exposure runs from the end of
  // its reset to the start of its next read's reset pulse.
  localparam int Unknown = -1;

  bit row_held[Rows];
  bit row_reset[Rows];
  int reset_ended[Rows];
  int exposure_now[Rows];
  int exposure_before[Rows];
  int releases[Rows];
  logic read_reset_before;

  function automatic bit reset_line(int row);
    return read_reset && read_row == row || row_held[row];
  endfunction

  task automatic follow(int row);
    bit line;
    if (row >= Rows) return;
    line = reset_line(row);
    if (row_reset[row] && !line) reset_ended[row] = edges - 1;
    row_reset[row] = line;
  endtask

  task automatic clear_rows();
    for (int row = 0; row < Rows; row++) begin
      row_held[row] = 0;
      row_reset[row] = 0;
      reset_ended[row] = Unknown;
      exposure_now[row] = Unknown;
      exposure_before[row] = Unknown;
      releases[row] = 0;
    end
    read_reset_before = 0;
  endtask

  task automatic follow_rows();
    int row, exposure_clocks, want;
    if (edges == 0) begin
      clear_rows();
      return;
    end

    // Every row released once in the frame that just ended
    if (clock == 0 && slot == 0) begin
      if (frame > 0)
        for (row = 0; row < Rows; row++)
          if (releases[row] != 1)
            report($sformatf("releases of row %0d", row), $sformatf("%0d", releases[row]), 1, 0.25);
      for (row = 0; row < Rows; row++) releases[row] = 0;
    end

    // A read's reset pulse starts: both reads that a compared frame compares must have the frame's exposure
    if (read_reset && !read_reset_before && read_row < Rows) begin
      row = read_row;
      if (row_held[row]) exposure_clocks = 0;
      else if (reset_ended[row] == Unknown) exposure_clocks = Unknown;
      else exposure_clocks = edges - 1 - reset_ended[row];
      exposure_before[row] = exposure_now[row];
      exposure_now[row] = exposure_clocks;
      want = RowClocks * frame_exposure - 4;
      if (blanked_frames == 0 && exposure_now[row] != want)
        report($sformatf("exposure of row %0d in clocks", row), $sformatf("%0d", exposure_now[row]), want,
               0.25);
      if (blanked_frames == 0 && exposure_before[row] != want)
        report($sformatf("exposure of row %0d in the frame before", row),
               $sformatf("%0d", exposure_before[row]), want, 0.25);
    end
    read_reset_before = read_reset;

    if (hold_pulse && hold_row < Rows) row_held[hold_row] = 1;
    if (release_pulse && release_row < Rows) begin
      row_held[release_row] = 0;
      releases[release_row]++;
    end
    follow(read_row);
    follow(hold_row);
    follow(release_row);
  endtask

  always @(posedge clk) begin
    #(PeriodNs / 4.0) begin
      compare(0.25);
      follow_rows();
    end
    #(PeriodNs / 2.0) compare(0.75);
  end

  // A line that changes twice in one time step would reach ngspice as a pulse of no width
  for (genvar line = 0; line < 12; line++) begin : watch
    realtime changed_at = 0.0;
    logic seen;

    always @(lines[line])
      if (DECODED && $realtime > 0.0) begin
        if ($realtime == changed_at || lines[line] === seen) begin
          failures++;
          if (failures <= ReportedMismatches)
            $display("mismatch in %s: %s changed twice at %0.3f ns", NAME, sequencer_tb.name(11 - line),
                     $realtime);
        end
        changed_at = $realtime;
        seen = lines[line];
      end else begin
        seen = lines[line];
      end
  end

endmodule

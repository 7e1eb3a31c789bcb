// Sequencer with its 6 MHz clock and the row drivers of one active and one idle row, for co-simulation
// inside ngspice through d_cosim

`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int ACTIVE_ROW = 0,
    parameter int IDLE_ROW = 1,
    parameter int FRAME_ROWS = 240,
    parameter int EXPOSURE = 240,
    parameter int CHANGED_EXPOSURE = 240
) (
    input  wire [1:0]  control,
    output wire [11:0] lines
);

  // The clock runs inside the co-simulation, so ngspice sees events only when a line changes
  localparam real HalfPeriodNs = 1000.0 / 12.0;

  logic clk = 1'b0;
  always #(HalfPeriodNs) clk = ~clk;

  wire reset_n = control[0];
  wire [9:0] exposure = control[1] ? 10'(CHANGED_EXPOSURE) : 10'(EXPOSURE);

  wire [7:0] read_row, hold_row, release_row;
  wire rs, az, read_reset, hold_pulse, release_pulse;

  sequencer sequencer (
      .clk(clk),
      .reset_n(reset_n),
      .exposure(exposure),
      .frame_rows(10'(FRAME_ROWS)),
      .s(lines[11]),
      .cmp_hi(lines[10]),
      .cmp_lo(lines[9]),
      .pre(lines[8]),
      .cmp_en(lines[7]),
      .stb_p(lines[6]),
      .stb_m(lines[5]),
      .latch_rst_n(lines[4]),
      .read_row(read_row),
      .rs(rs),
      .az(az),
      .read_reset(read_reset),
      .hold_row(hold_row),
      .hold_pulse(hold_pulse),
      .release_row(release_row),
      .release_pulse(release_pulse)
  );

  // Row drivers: each keeps a hold latch between its hold and release pulses
  logic active_held, idle_held;

  always_latch begin
    if (!reset_n) active_held = 1'b0;
    else if (hold_pulse && hold_row == 8'(ACTIVE_ROW)) active_held = 1'b1;
    else if (release_pulse && release_row == 8'(ACTIVE_ROW)) active_held = 1'b0;
  end

  always_latch begin
    if (!reset_n) idle_held = 1'b0;
    else if (hold_pulse && hold_row == 8'(IDLE_ROW)) idle_held = 1'b1;
    else if (release_pulse && release_row == 8'(IDLE_ROW)) idle_held = 1'b0;
  end

  // Row lines. Icarus applies every register update of an edge before it evaluates these decodes, so a
  // line changes at most once in a time step even where an address and its enable change together (the
  // testbench counts any second change). Reset gates the decode, so the lines take their reset levels at
  // once, whatever order the registers clear in.
  wire active = reset_n && read_row == 8'(ACTIVE_ROW);
  wire idle = reset_n && read_row == 8'(IDLE_ROW);

  assign lines[3] = active && rs;
  assign lines[2] = active && az;
  assign lines[1] = !(active && read_reset || reset_n && active_held);
  assign lines[0] = !(idle && read_reset || reset_n && idle_held);

endmodule

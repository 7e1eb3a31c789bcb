// Reset test of the row sequencer: no output may be unknown once reset is asserted

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PeriodNs = 1000.0 / 6.0;
  localparam int ResetClocks = 4;
  localparam int WatchedClocks = 3 * 50;
  localparam int Lines = 12;
  localparam int RowOutputs = 29;

  logic reset_n;
  logic [Lines-1:0] lines;
  logic [Lines-1:0] seen_unknown = '0;

  // The co-simulation wrapper, with its own 6 MHz clock, so its line order is checked too
  sequencer_cosim dut (
      .control({1'b0, reset_n}),
      .lines(lines)
  );

  wire clk = dut.clk;

  // The sequencer alone at its shortest exposure, so that its hold pulses come up within the watched rows
  wire [7:0] read_row, hold_row, release_row;
  wire rs, az, read_reset, hold_pulse, release_pulse;

  sequencer short_exposure (
      .clk(clk),
      .reset_n(reset_n),
      .exposure(10'd16),
      .frame_rows(10'd240),
      .s(),
      .cmp_hi(),
      .cmp_lo(),
      .pre(),
      .cmp_en(),
      .stb_p(),
      .stb_m(),
      .latch_rst_n(),
      .read_row(read_row),
      .rs(rs),
      .az(az),
      .read_reset(read_reset),
      .hold_row(hold_row),
      .hold_pulse(hold_pulse),
      .release_row(release_row),
      .release_pulse(release_pulse)
  );

  // Row outputs of both sequencers
  wire [2*RowOutputs-1:0] row_outputs = {
    read_row, rs, az, read_reset, hold_row, hold_pulse, release_row, release_pulse,
    dut.read_row, dut.rs, dut.az, dut.read_reset, dut.hold_row, dut.hold_pulse, dut.release_row,
    dut.release_pulse
  };
  logic [2*RowOutputs-1:0] row_seen_unknown = '0;

  task automatic look();
    for (int line = 0; line < Lines; line++)
      if ($isunknown(lines[line])) seen_unknown[line] = 1'b1;
    for (int index = 0; index < 2 * RowOutputs; index++)
      if ($isunknown(row_outputs[index])) row_seen_unknown[index] = 1'b1;
  endtask

  initial begin
    // The nonblocking write lands after every process waits on its edges, so the DUT sees the negedge
    reset_n <= 1'b0;

    // Reset held, from before the first clock edge
    #1 look();
    repeat (ResetClocks) begin
      @(posedge clk);
      #(PeriodNs / 4.0) look();
      #(PeriodNs / 2.0) look();
    end

    // Released between edges, then a few rows
    #(PeriodNs / 8.0) reset_n = 1'b1;
    repeat (WatchedClocks) begin
      @(posedge clk);
      #(PeriodNs / 4.0) look();
      #(PeriodNs / 2.0) look();
    end

    $display("unknown_after_reset = %0d", $countones(seen_unknown) + $countones(row_seen_unknown));
    $finish;
  end

endmodule

// Reset test of the row sequencer: no output may be unknown once reset is asserted

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PeriodNs = 1000.0 / 6.0;
  localparam int ResetClocks = 4;
  localparam int WatchedClocks = 3 * 50;
  localparam int Lines = 12;

  logic reset_n;
  logic [Lines-1:0] lines;
  logic [Lines-1:0] seen_unknown = '0;

  // The co-simulation wrapper, with its own 6 MHz clock, so its line order is checked too
  sequencer_cosim dut (
      .control(reset_n),
      .lines(lines)
  );

  wire clk = dut.clk;

  task automatic look();
    for (int line = 0; line < Lines; line++)
      if ($isunknown(lines[line])) seen_unknown[line] = 1'b1;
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

    $display("unknown_after_reset = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule

// Sequencer with its 6 MHz clock, for co-simulation inside ngspice through d_cosim

`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [0:0]  control,
    output wire [11:0] lines
);

  // The clock runs inside the co-simulation, so ngspice sees events only when a line changes
  localparam real HalfPeriodNs = 1000.0 / 12.0;

  logic clk = 1'b0;
  always #(HalfPeriodNs) clk = ~clk;

  sequencer sequencer (
      .clk(clk),
      .reset_n(control[0]),
      .s(lines[11]),
      .cmp_hi(lines[10]),
      .cmp_lo(lines[9]),
      .pre(lines[8]),
      .cmp_en(lines[7]),
      .stb_p(lines[6]),
      .stb_m(lines[5]),
      .latch_rst_n(lines[4]),
      .rs(lines[3]),
      .az(lines[2]),
      .rst_n(lines[1]),
      .idle_rst_n(lines[0])
  );

endmodule

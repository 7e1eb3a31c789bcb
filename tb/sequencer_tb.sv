// Self-checking testbench of the row sequencer against a reference model of the row timing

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

  logic reset_n;
  logic [Lines-1:0] lines;

  // The co-simulation wrapper, with its own 6 MHz clock, so its line order is checked too
  sequencer_cosim dut (
      .control(reset_n),
      .lines(lines)
  );

  wire clk = dut.clk;

  // Reference model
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
      between(at, 4, 5) || between(at, 17, 18),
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

  // Stimulus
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
    #(PeriodNs * 0.9);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

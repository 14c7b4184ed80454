// Reset testbench of sar_logic that counts unknown outputs after reset.

`timescale 1ns / 1ps

module sar_logic_reset_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic [1:0] TRIM = 2'b00;
  logic       DEC = 1'b0;
  logic       RDY = 1'b0;
  logic [9:0] CODE;
  logic       CMP_EN;
  logic       TRACK;
  logic       TOP;
  logic       DRV_EN;
  logic [9:0] DOUT;
  logic       DONE;
  logic       SAMPLE;
  logic       DEC_OUT;

  sar_logic dut (.*);

  always #2.5 CLK = ~CLK;

  // COMPARATOR MODEL
  wire clkc = CLK & CMP_EN;

  always @(posedge clkc) begin
    #0.3 DEC = ~DEC;
    #0.7 RDY = 1'b1;
    #1.0 RDY = 1'b0;
  end

  // SAMPLING
  // Every output is sampled in every half cycle from 0.5 ns after RST_N
  // falls. An X or Z in any bit counts once for that output and sample.

  int samples = 0;
  int unknowns = 0;
  bit sampling = 1'b0;

  function automatic bit unknown(input logic [9:0] value);
    return ^value === 1'bx;
  endfunction

  always @(CLK) if (sampling) begin
    #1.25;
    samples++;
    unknowns += unknown(CODE) + unknown(CMP_EN) + unknown(TRACK) + unknown(TOP)
              + unknown(DRV_EN) + unknown(DOUT) + unknown(DONE) + unknown(SAMPLE)
              + unknown(DEC_OUT);
  end

  initial begin : stimulus
    #1 RST_N = 1'b0;
    #0.5 sampling = 1'b1;
    repeat (8) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b1;
    for (int t = 0; t < 4; t++) begin
      TRIM = t[1:0];
      repeat (80) @(posedge CLK);
    end
    repeat (25) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b0;
    repeat (8) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b1;
    repeat (80) @(posedge CLK);
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("RESET BENCH END");
    $finish;
  end

endmodule

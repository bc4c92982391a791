/* three-cell gate netlist in the form that write_verilog gives, with the mode and trim ports */

module lux_sar(clk, rst_n, en, start, zero, trim_os, trim_g, cmp, rst_fg, sample, halfn, dacn, trimn, gain,
  bias_en, latch_clk, d, eoc);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input start;
  wire start;
  input zero;
  wire zero;
  input [5:0] trim_os;
  wire [5:0] trim_os;
  input [3:0] trim_g;
  wire [3:0] trim_g;
  input cmp;
  wire cmp;
  output rst_fg;
  wire rst_fg;
  output sample;
  wire sample;
  output halfn;
  wire halfn;
  output [7:0] dacn;
  wire [7:0] dacn;
  output [5:0] trimn;
  wire [5:0] trimn;
  output [3:0] gain;
  wire [3:0] gain;
  output bias_en;
  wire bias_en;
  output latch_clk;
  wire latch_clk;
  output [7:0] d;
  wire [7:0] d;
  output eoc;
  wire eoc;
  wire \code[3] ;
  wire [1:0] sync;
  fake__dff _1_ (
    .CLK(clk),
    .D(cmp),
    .Q(\code[3] ),
    .RESET_B(rst_n)
  );
  fake__inv _2_ (
    .A(\code[3] ),
    .Y(dacn[3])
  );
  fake__inv _3_ (
    .Y(d[6]),
    .A(sync[1])
  );
endmodule

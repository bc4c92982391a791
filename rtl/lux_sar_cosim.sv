// lux_sar's gate netlist as d_cosim runs it in the co-simulated benches. d_cosim holds every output at 0
// until the first time step, so the operating point would see RST_FG low with both floating gates open.
// The outputs that are high in reset with EN low and the trim inputs at zero (RST_FG, HALFN, DACN, TRIMN,
// GAIN[3] and LATCH_CLK) therefore leave inverted, and the kit cells at the pins of spice/lux_sar_cosim.spice
// undo the inversion. Every bench then starts from the power-down that the reset gives with EN low, and a
// bench with EN high wakes within the first nanoseconds.

`timescale 1ns / 1ps

module lux_sar_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       zero,
    input  logic [5:0] trim_os,
    input  logic [3:0] trim_g,
    input  logic       cmp,
    output logic       rst_fg_n,
    output logic       sample,
    output logic       halfn_n,
    output logic [7:0] dacn_n,
    output logic [5:0] trimn_n,
    output logic       gain3_n,
    output logic [2:0] gain,
    output logic       bias_en,
    output logic       latch_clk_n,
    output logic [7:0] d,
    output logic       eoc
);

    logic       rst_fg;
    logic       halfn;
    logic [7:0] dacn;
    logic [5:0] trimn;
    logic [3:0] gain_all;
    logic       latch_clk;

    lux_sar logic_cells (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .zero(zero), .trim_os(trim_os), .trim_g(trim_g),
        .cmp(cmp), .rst_fg(rst_fg), .sample(sample), .halfn(halfn), .dacn(dacn), .trimn(trimn),
        .gain(gain_all), .bias_en(bias_en), .latch_clk(latch_clk), .d(d), .eoc(eoc)
    );

    assign rst_fg_n    = ~rst_fg;
    assign halfn_n     = ~halfn;
    assign dacn_n      = ~dacn;
    assign trimn_n     = ~trimn;
    assign gain3_n     = ~gain_all[3];
    assign gain        = gain_all[2:0];
    assign latch_clk_n = ~latch_clk;

endmodule

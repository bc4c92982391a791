// Real-number model of lux_adc around lux_sar's RTL. Once the reset switches open, the active floating
// gate moves from its reset level by the charge that each plate brings through its capacitance, over the
// gate's total capacitance, and droops at a constant rate. The comparator decides on the falling clock edge
// whether that gate lies above the dummy gate plus the offset, and the SAR logic runs the search.
`timescale 1ns / 1ps

module lux_adc_model #(
    // capacitances from the gate to each plate, dummy couplings subtracted (F)
    parameter real C_IN    = 4.96e-12,
    parameter real C_HALF  = 10.0e-15,
    parameter real C_BIT0  = 20.0e-15,
    parameter real C_BIT1  = 40.0e-15,
    parameter real C_BIT2  = 80.0e-15,
    parameter real C_BIT3  = 160.0e-15,
    parameter real C_BIT4  = 320.0e-15,
    parameter real C_BIT5  = 640.0e-15,
    parameter real C_BIT6  = 1.28e-12,
    parameter real C_BIT7  = 2.56e-12,
    // gain trim plates, which follow the input plate while enabled (F)
    parameter real C_GAIN0 = 20.0e-15,
    parameter real C_GAIN1 = 40.0e-15,
    parameter real C_GAIN2 = 80.0e-15,
    parameter real C_GAIN3 = 160.0e-15,
    // offset trim plates on the dummy gate, so their couplings count negative (F)
    parameter real C_TRIM0 = -10.0e-15,
    parameter real C_TRIM1 = -20.0e-15,
    parameter real C_TRIM2 = -40.0e-15,
    parameter real C_TRIM3 = -80.0e-15,
    parameter real C_TRIM4 = -160.0e-15,
    parameter real C_TRIM5 = -320.0e-15,
    // the gate's total, gate and junction capacitance included (F)
    parameter real C_TOTAL = 10.59e-12,
    // comparator offset at the gate (V)
    parameter real OFFSET  = 0.0,
    // droop rates at the gate (V/s), measured with the gate at GATE_LOW and GATE_HIGH from the dummy (V)
    parameter real DROOP_LOW  = 0.0,
    parameter real DROOP_HIGH = 0.0,
    parameter real GATE_LOW   = -0.27,
    parameter real GATE_HIGH  = 0.27
) (
    input  real        vin,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       zero,
    input  logic [5:0] trim_os,
    input  logic [3:0] trim_g,
    output logic [7:0] d,
    output logic       eoc
);

    logic       cmp = 1'b0;
    logic       rst_fg, sample, halfn, bias_en, latch_clk;
    logic [7:0] dacn;
    logic [5:0] trimn;
    logic [3:0] gain;

    lux_sar sar (.clk, .rst_n, .en, .start, .zero, .trim_os, .trim_g, .cmp, .rst_fg, .sample, .halfn, .dacn,
                 .trimn, .gain, .bias_en, .latch_clk, .d, .eoc);

    initial
        if (GATE_LOW == GATE_HIGH) begin
            $display("lux_adc_model: the droop's two gate levels are both %g V", GATE_LOW);
            $fatal(1);
        end

    // plate voltages
    // The input plate follows IN until the sample gate opens, and an enabled gain plate follows it. The half
    // unit sits at VREF during reset, and a DAC or offset trim plate is at VREF while its inverter's input is
    // low.
    function automatic real plate_charge();
        real input_cap;
        real charge;
        input_cap = C_IN + C_GAIN0 * gain[0] + C_GAIN1 * gain[1] + C_GAIN2 * gain[2] + C_GAIN3 * gain[3];
        charge = input_cap * (sample ? vin : 0.0) + C_HALF * (halfn ? 0.0 : vref)
               + vref * (C_BIT0 * !dacn[0] + C_BIT1 * !dacn[1] + C_BIT2 * !dacn[2] + C_BIT3 * !dacn[3]
                       + C_BIT4 * !dacn[4] + C_BIT5 * !dacn[5] + C_BIT6 * !dacn[6] + C_BIT7 * !dacn[7])
               + vref * (C_TRIM0 * !trimn[0] + C_TRIM1 * !trimn[1] + C_TRIM2 * !trimn[2]
                       + C_TRIM3 * !trimn[3] + C_TRIM4 * !trimn[4] + C_TRIM5 * !trimn[5]);
        return charge;
    endfunction

    // droop
    // The leakage changes sign with the gate's distance from VR, so the rate is the line through the two
    // measured points. The search keeps the gate between them, and the line goes on past them unchanged.
    function automatic real droop_rate(real gate);
        return DROOP_LOW + (DROOP_HIGH - DROOP_LOW) * (gate - GATE_LOW) / (GATE_HIGH - GATE_LOW);
    endfunction

    // charge held at the sampling instant
    real sampled_charge = 0.0;
    real held_charge = 0.0;
    real drooped = 0.0;
    real drooped_at = 0.0;

    always @(negedge rst_fg) begin
        sampled_charge = plate_charge();
        held_charge = sampled_charge;
        drooped = 0.0;
        drooped_at = $realtime;
    end

    // The droop is integrated in steps between plate moves and decisions, each at the rate of the gate
    // level that the step began with.
    function automatic void integrate_droop();
        if (rst_fg === 1'b0)
            drooped += droop_rate((held_charge - sampled_charge) / C_TOTAL + drooped)
                       * ($realtime - drooped_at) * 1e-9;
        drooped_at = $realtime;
    endfunction

    always @(sample, halfn, dacn, trimn, gain, vin, vref) begin
        integrate_droop();
        held_charge = plate_charge();
    end

    // gate against the dummy
    // In reset both gates sit at VR, so the difference is zero there.
    function automatic real gate_difference();
        if (rst_fg !== 1'b0)
            return 0.0;
        integrate_droop();
        return (plate_charge() - sampled_charge) / C_TOTAL + drooped;
    endfunction

    // comparator
    // It decides as the latch's clock falls and its SR stage holds the result until the next fall. Without
    // bias its decision is unknown, so that the logic can never use one.
    always @(negedge latch_clk)
        cmp <= (bias_en === 1'b1) ? (gate_difference() > OFFSET) : 1'bx;

endmodule

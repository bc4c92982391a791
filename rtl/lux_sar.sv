// This is the SAR control of lux_adc, which takes ten clock periods for a conversion. In the first two
// the floating gates are in reset and the input plate is on IN, and in the next eight the bits are
// tried from bit 7 down, each kept or cleared by the comparator at the following rising edge. The
// result loads and EOC pulses for one period as the counter wraps to period 0, which also returns
// every DAC plate to VSS. RST_N low holds period 0, and its release passes through a two-flop
// synchronizer and a falling-edge stage.

module lux_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       rst_fg,
    output logic       sample,
    output logic       halfn,
    output logic [7:0] dacn,
    output logic [7:0] d,
    output logic       eoc
);

    // reset synchronizer
    // The first stage samples RST_N itself rather than a constant 1, so no tie cell is needed. A falling-edge
    // stage releases the rest of the logic half a period away from the rising edges, because a release just
    // after a rising edge falls inside the flip-flops' removal time and some mismatch samples counted that edge.
    logic [1:0] sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], rst_n};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_n <= 1'b0;
        else        reset_n <= sync[1];

    // period counter and search register
    logic [3:0] period;
    logic [7:0] code;
    logic       reset_phase;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            period      <= 4'd0;
            reset_phase <= 1'b1;
            code        <= 8'd0;
            d           <= 8'd0;
            eoc         <= 1'b0;
        end else begin
            period      <= (period >= 4'd9) ? 4'd0 : period + 4'd1;
            reset_phase <= (period >= 4'd9) || (period == 4'd0);
            eoc         <= (period == 4'd9);

            if (period == 4'd9)
                d <= {code[7:1], ~cmp};

            if (period >= 4'd9)
                code <= 8'd0;
            else
                for (int k = 0; k < 8; k++) begin
                    if (k > 0 && period == 4'(9 - k))
                        code[k] <= ~cmp;
                    if (period == 4'(8 - k))
                        code[k] <= 1'b1;
                end
        end

    // sampling instant
    // The reset switches open on the falling edge inside period 1. A falling-edge flop marks that half
    // period and gates reset_phase off, and since each edge moves only one input of the AND, RST_FG
    // cannot glitch.
    logic sampled;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) sampled <= 1'b0;
        else          sampled <= (period == 4'd1);

    // plate drivers
    assign rst_fg = reset_phase & ~sampled;
    assign sample = reset_phase;
    assign halfn  = ~reset_phase;
    assign dacn   = ~code;

endmodule

// This is the SAR control of lux_adc. A conversion takes ten clock periods, two with the floating gates in
// reset and the input plate on IN and eight that try the bits from bit 7 down, and its result loads with a
// one-period EOC as the counter wraps to period 0. A rising edge that sees START high requests a conversion,
// which starts at the next rising edge, and conversions follow back to back while START stays high. Between
// conversions and while EN is low, the front end is powered down with every plate on VSS and both gates on
// VR, and the sequencer's clock is stopped.

module lux_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       cmp,
    output logic       rst_fg,
    output logic       sample,
    output logic       halfn,
    output logic [7:0] dacn,
    output logic       bias_en,
    output logic       latch_clk,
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

    // EN and START synchronizers
    // Each input is sampled on the rising edge and passed on at the falling one, which leaves half a period
    // at 10 kHz for metastability to resolve.
    logic en_meta, start_meta;
    logic en_sync, start_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {en_meta, start_meta} <= 2'b00;
        else        {en_meta, start_meta} <= {en, start};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {en_sync, start_sync} <= 2'b00;
        else        {en_sync, start_sync} <= {en_meta, start_meta};

    // sequencer clock gate
    // The enable changes on the falling edge while CLK is low, so the AND passes whole pulses. The gate is
    // open while a conversion runs, while EOC must still fall, and when a request must wake the front end.
    // A request opens it from the first synchronizer stage, at the falling edge that sets start_sync, so that
    // a START seen at one rising edge wakes the sequencer at the next. Taken from the second stage, the gate
    // would open a period late and such a request would be lost.
    logic awake;
    logic clock_on;
    logic gclk;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) clock_on <= 1'b1;
        else        clock_on <= awake | eoc | (en_meta & start_meta);

    assign gclk = clk & clock_on;

    // period counter and search register
    // committed marks a period 0 whose conversion was requested when it began. Only the period 0 that the
    // reset leaves behind is uncommitted, and it goes on to a conversion only if START is high by then.
    logic [3:0] period;
    logic [7:0] code;
    logic       reset_phase;
    logic       committed;

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            period      <= 4'd0;
            reset_phase <= 1'b1;
            code        <= 8'd0;
            d           <= 8'd0;
            eoc         <= 1'b0;
            awake       <= 1'b1;
            committed   <= 1'b0;
        end else if (!en_sync || (!awake && !start_sync) || (period == 4'd0 && !committed && !start_sync)) begin
            // power-down, or no request: D keeps the last result
            period      <= 4'd0;
            reset_phase <= 1'b1;
            code        <= 8'd0;
            eoc         <= 1'b0;
            awake       <= 1'b0;
            committed   <= 1'b0;
        end else if (!awake) begin
            // wake: this edge starts period 0
            eoc         <= 1'b0;
            awake       <= 1'b1;
            committed   <= 1'b1;
        end else begin
            period      <= (period >= 4'd9) ? 4'd0 : period + 4'd1;
            reset_phase <= (period >= 4'd9) || (period == 4'd0);
            eoc         <= (period == 4'd9);
            awake       <= (period >= 4'd9) ? start_sync : 1'b1;
            committed   <= (period >= 4'd9) && start_sync;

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

    always_ff @(negedge gclk or negedge reset_n)
        if (!reset_n) sampled <= 1'b0;
        else          sampled <= (period == 4'd1);

    // front end
    // Powered down, the gates stay on VR through the reset switches and every plate sits on VSS. In reset
    // the front end follows EN itself, so that a host holding EN low through RST_N draws no current, and
    // after it also follows EN's second stage, so that the reset's release with EN low never wakes it. The
    // latch's clock is held by AWAKE alone, which changes while CLK is high, so that it cannot glitch.
    logic powered;

    assign powered   = reset_n ? (awake & en_sync) : en;
    assign rst_fg    = ~powered | (reset_phase & ~sampled);
    assign sample    = powered & reset_phase;
    assign halfn     = ~sample;
    assign dacn      = ~code;
    assign bias_en   = powered;
    assign latch_clk = clk | ~awake;

endmodule

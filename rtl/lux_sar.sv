// This is the SAR control of lux_adc, which also steps the offset trim plates as the search begins and sets
// the gain trim plates from TRIM_G. A conversion takes ten clock periods, two with the floating gates in reset
// and the input plate on IN (on VSS while ZERO is high) and eight that try the bits from bit 7 down, and its
// result loads with a one-period EOC as the counter wraps to period 0. A rising edge that sees START high
// requests a conversion, which starts at the next rising edge, and conversions follow back to back while
// START stays high. Between conversions and while EN is low, the front end is powered down with every plate
// on VSS and both gates on VR, and the sequencer's clock is stopped.

module lux_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       zero,
    input  logic [5:0] trim_os,
    input  logic [3:0] trim_g,
    input  logic       cmp,
    output logic       rst_fg,
    output logic       sample,
    output logic       halfn,
    output logic [7:0] dacn,
    output logic [5:0] trimn,
    output logic [3:0] gain,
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
    // at 10 kHz for metastability to resolve. EN low also clears its two stages at once, so that the front
    // end powers down with no clock edge, since a host may stop CLK as it drops EN. Only EN's rise passes
    // through the clock. The first stage samples EN itself rather than a constant 1: the kit's flip-flop
    // with its D on VDD and its reset held fights itself through the master latch, which drew 7 nA in
    // power-down.
    logic en_meta, start_meta;
    logic en_sync, start_sync;
    logic en_clear_n;

    assign en_clear_n = rst_n & en;

    always_ff @(posedge clk or negedge en_clear_n)
        if (!en_clear_n) en_meta <= 1'b0;
        else             en_meta <= en;

    always_ff @(negedge clk or negedge en_clear_n)
        if (!en_clear_n) en_sync <= 1'b0;
        else             en_sync <= en_meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_meta <= 1'b0;
        else        start_meta <= start;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) start_sync <= 1'b0;
        else        start_sync <= start_meta;

    // sequencer clock gate
    // The enable changes on the falling edge while CLK is low, so the AND passes whole pulses. The gate is
    // open while a conversion runs, while EOC must still fall, and when a request must wake the front end.
    // A request opens it from the first synchronizer stage, at the falling edge that sets start_sync, so that
    // a START seen at one rising edge wakes the sequencer at the next. Taken from the second stage, the gate
    // would open a period late and such a request would be lost. In reset with EN low the gate is shut as
    // well, so that only the synchronizers see CLK. EN may move that term at any time, but only while
    // reset_n holds every flip-flop behind the gate.
    logic awake;
    logic clock_on;
    logic gclk;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) clock_on <= 1'b1;
        else        clock_on <= awake | eoc | (en_meta & start_meta);

    assign gclk = clk & clock_on & (reset_n | en);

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
    // Powered down, the gates stay on VR through the reset switches, every plate sits on VSS and the latch
    // is held in its reset. In reset the front end follows EN itself, so that a host holding EN low through
    // RST_N draws no current, and after it also follows EN's second stage, so that the reset's release with
    // EN low never wakes it. EN's fall reaches every one of these at once. The search register keeps its
    // bits until the next edge of the sequencer, so the plates take them only while powered. EN's rise
    // wakes nothing before AWAKE, which changes while CLK is high, so the latch's clock cannot glitch there.
    // The latch is held in reset throughout RST_N as well, where its decisions would go unread, so that
    // every run starts from a latch whose state the reset defines. reset_n rises just after a falling edge
    // of CLK, so LATCH_CLK can fall there only once.
    logic powered;
    logic resetting;
    logic searching;

    assign powered   = reset_n ? (awake & en_sync) : en;
    assign resetting = powered & reset_phase;
    assign searching = powered & ~reset_phase;
    assign rst_fg    = ~powered | (reset_phase & ~sampled);
    assign sample    = resetting & ~zero;
    assign halfn     = ~resetting;
    assign dacn      = ~(code & {8{powered}});
    assign bias_en   = powered;
    assign latch_clk = clk | ~awake | ~powered | ~reset_n;

    // trims
    // ZERO and both codes are static, so they pass to the plates through gates alone. The sign plate of the
    // offset trim sits on VREF in reset and falls at the search, and the others rise there. GAIN[3] is
    // inverted, so that code 0 keeps PG3 on PIN and C_IN at its 256 units.
    assign trimn[4:0] = ~(trim_os[4:0] & {5{searching}});
    assign trimn[5]   = ~(trim_os[5] & resetting);
    assign gain       = {~trim_g[3], trim_g[2:0]};

endmodule

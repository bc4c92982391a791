// Self-checking Icarus bench for lux_sar around a behavioural comparator
`timescale 1ns / 1ps

module sar_tb;

    localparam time HALF = 50_000;
    localparam time PROBE = 25_000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       rst_fg, sample, halfn, eoc;
    logic [7:0] dacn, d;

    logic [7:0] input_code = 8'd0;
    logic [7:0] last_result = 8'd0;
    int         passed = 0;
    int         failed = 0;

    lux_sar dut (.clk, .rst_n, .cmp, .rst_fg, .sample, .halfn, .dacn, .d, .eoc);

    always #HALF clk = ~clk;

    // comparator
    // It decides on the falling edge and holds through the high phase like the latch. With every
    // plate at VSS its output is random, because the logic must ignore it there.
    always @(negedge clk)
        if (dacn === 8'hff) cmp <= 1'($urandom);
        else                cmp <= (~dacn > input_code);

    task automatic check(string where, logic want_rst_fg, logic want_sample, logic [7:0] want_dacn,
                         logic [7:0] want_d, logic want_eoc);
        if ((^{rst_fg, sample, halfn, dacn, d, eoc}) === 1'bx || rst_fg !== want_rst_fg
            || sample !== want_sample || halfn === want_sample || dacn !== want_dacn
            || d !== want_d || eoc !== want_eoc) begin
            failed++;
            $display("FAIL %s at %0d us: rst_fg=%b sample=%b halfn=%b dacn=%h d=%h eoc=%b, want %b %b %b %h %h %b",
                     where, $time / 1000, rst_fg, sample, halfn, dacn, d, eoc,
                     want_rst_fg, want_sample, ~want_sample, want_dacn, want_d, want_eoc);
        end else
            passed++;
    endtask

    function automatic logic [7:0] trial(logic [7:0] code, int bit_index);
        logic [7:0] upper;
        upper = code & ~((8'd1 << (bit_index + 1)) - 8'd1);
        return ~(upper | (8'd1 << bit_index));
    endfunction

    // one conversion from the edge that starts period 1
    task automatic convert(logic [7:0] code);
        @(posedge clk);
        input_code = code;
        #PROBE check("period 1 high", 1'b1, 1'b1, 8'hff, last_result, 1'b0);
        @(negedge clk);
        #PROBE check("period 1 low", 1'b0, 1'b1, 8'hff, last_result, 1'b0);

        for (int period = 2; period <= 9; period++) begin
            @(posedge clk);
            #PROBE check($sformatf("period %0d high", period), 1'b0, 1'b0, trial(code, 9 - period),
                         last_result, 1'b0);
            @(negedge clk);
            #PROBE check($sformatf("period %0d low", period), 1'b0, 1'b0, trial(code, 9 - period),
                         last_result, 1'b0);
        end

        @(posedge clk);
        last_result = code;
        #PROBE check("period 0 high", 1'b1, 1'b1, 8'hff, code, 1'b1);
        @(negedge clk);
        #PROBE check("period 0 low", 1'b1, 1'b1, 8'hff, code, 1'b1);
    endtask

    // release and synchronizer
    // Two rising edges pass through the synchronizer, and period 0 holds until the third.
    task automatic release_reset();
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #PROBE check("synchronizer", 1'b1, 1'b1, 8'hff, 8'd0, 1'b0);
        end
    endtask

    logic [7:0] codes[8] = '{8'd0, 8'd255, 8'd1, 8'd128, 8'd127, 8'd85, 8'd170, 8'd79};

    initial begin
        rst_n = 1'bx;
        #1_000 rst_n = 1'b0;

        // held in reset
        #10_000 check("reset", 1'b1, 1'b1, 8'hff, 8'd0, 1'b0);
        @(posedge clk);
        #PROBE check("reset", 1'b1, 1'b1, 8'hff, 8'd0, 1'b0);
        @(negedge clk);
        #PROBE;

        release_reset();
        foreach (codes[i]) convert(codes[i]);

        // reset in the middle of a search
        repeat (4) @(posedge clk);
        #30_000 rst_n = 1'b0;
        #1_000 check("async reset", 1'b1, 1'b1, 8'hff, 8'd0, 1'b0);
        last_result = 8'd0;
        @(posedge clk);
        #PROBE check("reset", 1'b1, 1'b1, 8'hff, 8'd0, 1'b0);
        #10_000;

        release_reset();
        convert(8'd200);
        convert(8'd37);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule

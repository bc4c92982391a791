// Self-checking Icarus bench for lux_sar around a behavioural comparator
`timescale 1ns / 1ps

module sar_tb;

    localparam time HALF = 50_000;
    localparam time PROBE = 25_000;

    // A request seen at one rising edge wakes the front end at the next, so its EOC rises on the eleventh.
    localparam int REQUEST_TO_EOC = 11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b1;
    logic       start = 1'b1;
    logic       cmp = 1'b0;
    logic       zero = 1'b0;
    logic [5:0] trim_os = 6'd0;
    logic [3:0] trim_g = 4'd0;
    logic       rst_fg, sample, halfn, bias_en, latch_clk, eoc;
    logic [7:0] dacn, d;
    logic [5:0] trimn;
    logic [3:0] gain;

    logic [7:0] input_code = 8'd0;
    logic [7:0] last_result = 8'd0;
    int         passed = 0;
    int         failed = 0;

    lux_sar dut (.clk, .rst_n, .en, .start, .zero, .trim_os, .trim_g, .cmp, .rst_fg, .sample, .halfn, .dacn,
                 .trimn, .gain, .bias_en, .latch_clk, .d, .eoc);

    always #HALF clk = ~clk;

    // comparator
    // It decides when the latch's clock falls and holds through its high phase. With every plate at VSS
    // its output is random, because the logic must ignore it there.
    always @(negedge latch_clk)
        if (dacn === 8'hff || bias_en !== 1'b1) cmp <= 1'($urandom);
        else                                    cmp <= (~dacn > input_code);

    // edges of CLK and of the sequencer's gated clock
    int rising_edges = 0;
    int gated_edges = 0;
    int request_edge = -1;

    always @(posedge clk) rising_edges++;
    always @(posedge dut.gclk) gated_edges++;

    // front end
    // While the latch runs, LATCH_CLK follows CLK, and otherwise it is held high. In reset HALFN is low and
    // SAMPLE too while ZERO is high. The offset trim plates take their levels from the reset: the sign plate
    // is up in reset and the others in the search, each while its bit is set. GAIN follows TRIM_G at all
    // times, with bit 3 inverted.
    typedef struct packed {
        logic       rst_fg;
        logic       sample;
        logic       halfn;
        logic [7:0] dacn;
        logic [5:0] trimn;
        logic       bias_en;
        logic       latch_running;
    } front_t;

    function automatic logic [5:0] trim_levels(logic resetting);
        return {~(trim_os[5] & resetting), ~(trim_os[4:0] & {5{~resetting}})};
    endfunction

    function automatic front_t running(logic want_rst_fg, logic resetting, logic [7:0] want_dacn);
        return '{want_rst_fg, resetting & ~zero, ~resetting, want_dacn, trim_levels(resetting), 1'b1, 1'b1};
    endfunction

    function automatic front_t asleep();
        return '{1'b1, 1'b0, 1'b1, 8'hff, 6'h3f, 1'b0, 1'b0};
    endfunction

    // In reset the front end follows EN, and the latch is held in its reset.
    function automatic front_t in_reset();
        return '{1'b1, en & ~zero, ~en, 8'hff, {~(trim_os[5] & en), 5'h1f}, en, 1'b0};
    endfunction

    task automatic check(string where, front_t want, logic [7:0] want_d, logic want_eoc);
        logic       want_latch_clk;
        logic [3:0] want_gain;
        want_latch_clk = want.latch_running ? clk : 1'b1;
        want_gain = {~trim_g[3], trim_g[2:0]};
        if ((^{rst_fg, sample, halfn, dacn, trimn, gain, bias_en, latch_clk, d, eoc}) === 1'bx
            || rst_fg !== want.rst_fg || sample !== want.sample || halfn !== want.halfn || dacn !== want.dacn
            || trimn !== want.trimn || gain !== want_gain || bias_en !== want.bias_en
            || latch_clk !== want_latch_clk || d !== want_d || eoc !== want_eoc) begin
            failed++;
            $display("FAIL %s at %0d us: rst_fg=%b sample=%b halfn=%b dacn=%h trimn=%b gain=%b bias_en=%b latch_clk=%b d=%h eoc=%b, want %b %b %b %h %b %b %b %b %h %b",
                     where, $time / 1000, rst_fg, sample, halfn, dacn, trimn, gain, bias_en, latch_clk, d, eoc,
                     want.rst_fg, want.sample, want.halfn, want.dacn, want.trimn, want_gain, want.bias_en,
                     want_latch_clk, want_d, want_eoc);
        end else
            passed++;
    endtask

    task automatic check_count(string what, int value, int wanted);
        if (value != wanted) begin
            failed++;
            $display("FAIL %s at %0d us: %0d, want %0d", what, $time / 1000, value, wanted);
        end else
            passed++;
    endtask

    function automatic logic [7:0] trial(logic [7:0] code, int bit_index);
        logic [7:0] upper;
        upper = code & ~((8'd1 << (bit_index + 1)) - 8'd1);
        return ~(upper | (8'd1 << bit_index));
    endfunction

    // one conversion from the edge that starts period 1
    // With more set, START has kept the front end awake for the next one. With cut_after set, EN falls
    // in that period's low phase, the front end powers down at once, and the conversion ends there.
    task automatic convert(logic [7:0] code, logic more = 1'b1, int cut_after = 0);
        @(posedge clk);
        input_code = code;
        #PROBE check("period 1 high", running(1'b1, 1'b1, 8'hff), last_result, 1'b0);
        @(negedge clk);
        #PROBE check("period 1 low", running(1'b0, 1'b1, 8'hff), last_result, 1'b0);

        for (int period = 2; period <= 9; period++) begin
            @(posedge clk);
            #PROBE check($sformatf("period %0d high", period), running(1'b0, 1'b0, trial(code, 9 - period)),
                         last_result, 1'b0);
            @(negedge clk);
            #PROBE check($sformatf("period %0d low", period), running(1'b0, 1'b0, trial(code, 9 - period)),
                         last_result, 1'b0);
            if (period == cut_after) begin
                en = 1'b0;
                #PROBE check($sformatf("period %0d low, EN just low", period), asleep(), last_result, 1'b0);
                @(posedge clk);
                #PROBE check("aborted, high", asleep(), last_result, 1'b0);
                @(negedge clk);
                #PROBE check("aborted, low", asleep(), last_result, 1'b0);
                return;
            end
        end

        @(posedge clk);
        last_result = code;
        if (request_edge >= 0) begin
            check_count("EOC edges after the request", rising_edges - request_edge, REQUEST_TO_EOC);
            request_edge = -1;
        end
        if (more) begin
            #PROBE check("period 0 high", running(1'b1, 1'b1, 8'hff), code, 1'b1);
            @(negedge clk);
            #PROBE check("period 0 low", running(1'b1, 1'b1, 8'hff), code, 1'b1);
        end else begin
            #PROBE check("EOC in power-down, high", asleep(), code, 1'b1);
            @(negedge clk);
            #PROBE check("EOC in power-down, low", asleep(), code, 1'b1);
        end
    endtask

    // sleep
    // The first edge clears any EOC, and the sequencer's clock must stay low from the falling edge after it.
    task automatic sleep(int periods);
        int gated_before;
        @(posedge clk);
        #PROBE check("asleep high", asleep(), last_result, 1'b0);
        @(negedge clk);
        #PROBE check("asleep low", asleep(), last_result, 1'b0);
        gated_before = gated_edges;
        repeat (periods - 1) begin
            @(posedge clk);
            #PROBE check("asleep high", asleep(), last_result, 1'b0);
            @(negedge clk);
            #PROBE check("asleep low", asleep(), last_result, 1'b0);
        end
        check_count("gated clock edges while asleep", gated_edges - gated_before, 0);
    endtask

    // wake on a request
    // START or EN rises in a low phase. The rising edge that sees it changes nothing, the next one starts
    // period 0 with the front end powered, and START falls again after the first edge unless it is kept.
    task automatic request(string input_name, logic keep = 1'b0);
        @(negedge clk);
        #PROBE;
        if (input_name == "EN") en = 1'b1;
        else                    start = 1'b1;
        @(posedge clk);
        request_edge = rising_edges;
        #PROBE check($sformatf("%s seen, high", input_name), asleep(), last_result, 1'b0);
        if (!keep) start = 1'b0;
        @(negedge clk);
        #PROBE check($sformatf("%s seen, low", input_name), asleep(), last_result, 1'b0);
        @(posedge clk);
        #PROBE check("wake high", running(1'b1, 1'b1, 8'hff), last_result, 1'b0);
        @(negedge clk);
        #PROBE check("wake low", running(1'b1, 1'b1, 8'hff), last_result, 1'b0);
    endtask

    // release and synchronizer
    // Two rising edges pass through the synchronizer, and period 0 holds until the third.
    task automatic release_reset();
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #PROBE check("synchronizer", in_reset(), 8'd0, 1'b0);
        end
    endtask

    task automatic assert_reset(string where);
        rst_n = 1'b0;
        last_result = 8'd0;
        #1_000 check(where, in_reset(), 8'd0, 1'b0);
        @(posedge clk);
        #PROBE check($sformatf("%s, next edge", where), in_reset(), 8'd0, 1'b0);
    endtask

    logic [7:0] codes[8] = '{8'd0, 8'd255, 8'd1, 8'd128, 8'd127, 8'd85, 8'd170, 8'd79};

    // ZERO, TRIM_OS and TRIM_G: both ends of each code, and alternate bits
    logic [10:0] trim_settings[4] = '{{1'b1, 6'b100000, 4'b1000}, {1'b0, 6'b011111, 4'b0111},
                                     {1'b1, 6'b101010, 4'b0101}, {1'b0, 6'b010101, 4'b1010}};

    initial begin
        rst_n = 1'bx;
        #1_000 rst_n = 1'b0;

        // free running from the reset, EN and START high
        #10_000 check("reset", in_reset(), 8'd0, 1'b0);
        @(posedge clk);
        #PROBE check("reset", in_reset(), 8'd0, 1'b0);
        @(negedge clk);
        #PROBE;
        release_reset();
        foreach (codes[i]) convert(codes[i]);

        // reset in the middle of a search
        repeat (4) @(posedge clk);
        #30_000 assert_reset("reset in a search");
        #10_000;
        release_reset();
        convert(8'd200);

        // START low: the conversion under way finishes, and the front end sleeps
        start = 1'b0;
        convert(8'd37, 1'b0);
        sleep(4);

        // single requests, each START seen at one rising edge
        request("START");
        convert(8'd156, 1'b0);
        sleep(2);
        request("START");
        convert(8'd3, 1'b0);
        sleep(1);

        // START held high from power-down, then dropped
        request("START", 1'b1);
        convert(8'd99);
        convert(8'd254);
        start = 1'b0;
        convert(8'd64, 1'b0);
        sleep(2);

        // EN low in the middle of a search, with START high
        request("START", 1'b1);
        convert(8'd210, 1'b1, 5);
        sleep(3);

        // a START pulse while EN is low wakes nothing
        start = 1'b0;
        @(negedge clk);
        #PROBE start = 1'b1;
        @(posedge clk);
        #PROBE start = 1'b0;
        sleep(3);

        // EN back with START high: the next conversion is whole
        start = 1'b1;
        request("EN", 1'b1);
        convert(8'd117);
        start = 1'b0;
        convert(8'd42, 1'b0);
        sleep(2);

        // reset with EN low powers nothing, and its release leaves the front end asleep
        en = 1'b0;
        start = 1'b1;
        @(negedge clk);
        #PROBE assert_reset("reset with EN low");
        @(negedge clk);
        #PROBE;
        release_reset();
        sleep(3);
        request("EN", 1'b1);
        start = 1'b0;
        convert(8'd18, 1'b0);

        // reset with START low: the period 0 that it leaves goes to sleep
        en = 1'b1;
        @(negedge clk);
        #PROBE assert_reset("reset with START low");
        @(negedge clk);
        #PROBE;
        release_reset();
        sleep(2);
        request("START");
        convert(8'd201, 1'b0);
        sleep(1);

        // ZERO and the trim codes, set between conversions and held through a search cut by EN, the
        // conversion after EN's return, and a reset
        foreach (trim_settings[i]) begin
            {zero, trim_os, trim_g} = trim_settings[i];
            #PROBE check("trims set, asleep", asleep(), last_result, 1'b0);
            request("START", 1'b1);
            convert(8'd150 + 8'(i), 1'b1, 4 + i);
            sleep(2);
            request("EN", 1'b1);
            start = 1'b0;
            convert(8'd20 + 8'(i), 1'b0);
            sleep(1);
        end
        {zero, trim_os, trim_g} = {1'b1, 6'b110001, 4'b1001};
        @(negedge clk);
        #PROBE assert_reset("reset with the trims set");
        @(negedge clk);
        #PROBE;
        release_reset();
        sleep(1);
        request("START");
        convert(8'd90, 1'b0);
        sleep(1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule

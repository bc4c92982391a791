// Self-checking bench of lux_sar's RTL around the real-number model with an ideal array
`timescale 1ns / 1ps

module logic_tb;

    localparam time PERIOD = 100_000;
    localparam time HALF = PERIOD / 2;
    localparam time QUARTER = PERIOD / 4;
    localparam time SETTLE = 1;
    localparam real VREF = 1.2;
    localparam real LSB = VREF / 256.0;
    localparam real UNIT = 20.0e-15;

    // The first EOC after a release rises on the twelfth rising edge, two for the synchronizer, one for
    // period 0 and nine more to the wrap.
    localparam int FIRST_EOC_EDGE = 12;
    localparam int CONVERSION_PERIODS = 10;

    // A request seen at one rising edge wakes the front end at the next, and EOC rises ten periods later.
    localparam int REQUEST_TO_EOC = 11;
    localparam int NEVER = 32'h7fff_ffff;

    // conversions after the sweep, the first cut by a reset
    localparam int CUT_CODE = 200;
    localparam int AFTER_RESET_CODE = 37;
    localparam int LAST_CODE = 90;

    // power-down and single conversions
    localparam int TRAIN_END_CODE = 143;
    localparam int BEFORE_EN_CUT_CODE = 210;
    localparam int EN_CUT_CODE = 121;
    localparam int SINGLE_CUT_CODE = 77;
    int single_codes[4] = '{156, 3, 255, 0};
    int held_codes[4] = '{99, 254, 64, 170};
    int en_back_codes[3] = '{117, 42, 18};
    int after_cut_codes[2] = '{201, 86};
    localparam int BEFORE_STOP_CODE = 181;
    localparam int STOP_CUT_CODE = 66;
    int after_stop_codes[2] = '{129, 240};

    // trimmed conversions, in one train: input in LSB, ZERO, TRIM_OS and TRIM_G as signed codes
    // The codes cover every bit set and clear, both signs and both ends of each range, and the last two
    // cases clip the result at 255 and 0.
    localparam int TRIM_START_CODE = 60;
    localparam int TRIM_CUT_OFFSET = -21;
    localparam int TRIM_CUT_GAIN = -5;
    localparam int TRIM_CUT_CODE = 30;
    localparam int TRIMMED = 20;
    real trim_inputs[TRIMMED] = '{100.25, 100.25, 100.25, 100.25, 100.25, 100.25, 230.3, 230.3, 230.3, 230.3,
                                  230.3, 230.3, 60.3, 140.3, 200.0, 37.25, 150.0, 120.4, 250.0, 5.0};
    int  trim_zeros[TRIMMED] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0};
    int  trim_offsets[TRIMMED] = '{31, -32, 1, -1, 10, -21, 0, 0, 0, 0, 0, 0, -32, 31, 0, 12, 30, -21, 31, -32};
    int  trim_gains[TRIMMED] = '{0, 0, 0, 0, 0, 0, 7, -8, 1, -1, 4, -5, 7, -8, 0, 5, -8, -1, 7, -8};

    localparam int CONVERSIONS = 3 * 256 + 3 + 1 + 4 + 4 + 1 + 3 + 2 + 3 + 2 + TRIMMED;
    localparam int IDLE_PERIODS = 320;

    // CLK runs freely unless a case stops it, always in its low phase
    logic clk_free = 1'b0;
    logic clk_run = 1'b1;
    logic clk;
    logic rst_n;
    logic en = 1'b1;
    logic start = 1'b1;
    logic zero = 1'b0;
    logic [5:0] trim_os = 6'd0;
    logic [3:0] trim_g = 4'd0;
    real  vin = 0.0;
    real  vref = VREF;
    logic [7:0] d;
    logic eoc;

    int failures = 0;

    // ideal array, unit 20 fF, and no droop
    // C_IN is PIN's 248 units, and PG3's 8 units make it 256 at gain code 0.
    lux_adc_model #(
        .C_IN(248.0 * UNIT), .C_HALF(0.5 * UNIT),
        .C_BIT0(1.0 * UNIT), .C_BIT1(2.0 * UNIT), .C_BIT2(4.0 * UNIT), .C_BIT3(8.0 * UNIT),
        .C_BIT4(16.0 * UNIT), .C_BIT5(32.0 * UNIT), .C_BIT6(64.0 * UNIT), .C_BIT7(128.0 * UNIT),
        .C_GAIN0(1.0 * UNIT), .C_GAIN1(2.0 * UNIT), .C_GAIN2(4.0 * UNIT), .C_GAIN3(8.0 * UNIT),
        .C_TRIM0(-0.5 * UNIT), .C_TRIM1(-1.0 * UNIT), .C_TRIM2(-2.0 * UNIT), .C_TRIM3(-4.0 * UNIT),
        .C_TRIM4(-8.0 * UNIT), .C_TRIM5(-16.0 * UNIT),
        .C_TOTAL(519.5 * UNIT), .OFFSET(0.0),
        .DROOP_LOW(0.0), .DROOP_HIGH(0.0), .GATE_LOW(-0.27), .GATE_HIGH(0.27)
    ) model (.vin, .vref, .clk, .rst_n, .en, .start, .zero, .trim_os, .trim_g, .d, .eoc);

    always #HALF clk_free = ~clk_free;
    assign clk = clk_free & clk_run;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0d us: %s", $time / 1000, message);
    endtask

    // EOC and D timing
    // Each rising edge is probed just after its update. EOC must be high exactly on the edges of the
    // present train, every tenth from its first up to its last. A release starts one at the twelfth rising
    // edge, and the requests below set their own. D may change only where EOC rises.
    int   edges = 0;
    int   train_first = FIRST_EOC_EDGE;
    int   train_last = NEVER;
    int   eoc_count = 0;
    logic want_eoc;
    logic eoc_before = 1'b0;
    logic [7:0] d_before = 8'd0;

    always @(negedge rst_n) begin
        edges = 0;
        train_first = FIRST_EOC_EDGE;
        train_last = NEVER;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) edges++;
        #SETTLE;
        if (rst_n === 1'b1) begin
            want_eoc = edges >= train_first && edges <= train_last
                       && (edges - train_first) % CONVERSION_PERIODS == 0;
            if (eoc !== want_eoc)
                fail($sformatf("EOC is %b on rising edge %0d after the release, want %b",
                               eoc, edges, want_eoc));
            if (d !== d_before && !(eoc === 1'b1 && eoc_before === 1'b0))
                fail($sformatf("D changed from %0d to %0d where EOC did not rise", d_before, d));
        end
        eoc_before = eoc;
        d_before = d;
    end

    always @(posedge eoc) eoc_count++;

    // changes between the rising edges
    always @(eoc)
        if (rst_n === 1'b1 && $time % PERIOD != HALF)
            fail($sformatf("EOC changed to %b away from a rising edge", eoc));

    always @(d)
        if (rst_n === 1'b1 && $time % PERIOD != HALF)
            fail($sformatf("D changed to %0d away from a rising edge", d));

    // gain plates
    // GAIN follows TRIM_G at all times, with bit 3 inverted, so code 0 keeps PG3 on PIN.
    function automatic logic [3:0] gain_for(logic [3:0] code);
        return {~code[3], code[2:0]};
    endfunction

    task automatic check_gain(string where);
        if (model.gain !== gain_for(trim_g))
            fail($sformatf("GAIN is %b for TRIM_G %b %s, want %b", model.gain, trim_g, where, gain_for(trim_g)));
    endtask

    // front end powered down
    // While asleep is set, BIAS_EN must be low, LATCH_CLK high, every plate on VSS and both gates on VR.
    // PG3 may follow PIN, which is on VSS. They are probed after each clock edge, and none of them may move in
    // between.
    logic asleep = 1'b0;

    task automatic check_asleep(string where);
        if (model.bias_en !== 1'b0 || model.latch_clk !== 1'b1)
            fail($sformatf("BIAS_EN is %b and LATCH_CLK %b %s, want 0 and 1", model.bias_en, model.latch_clk,
                           where));
        if (model.dacn !== 8'hff || model.halfn !== 1'b1 || model.rst_fg !== 1'b1 || model.sample !== 1'b0)
            fail($sformatf("DACN is %h, HALFN %b, RST_FG %b and SAMPLE %b %s, want ff, 1, 1 and 0",
                           model.dacn, model.halfn, model.rst_fg, model.sample, where));
        if (model.trimn !== 6'h3f)
            fail($sformatf("TRIMN is %h %s, want 3f", model.trimn, where));
        check_gain(where);
    endtask

    task automatic fall_asleep(string where);
        asleep = 1'b1;
        check_asleep(where);
    endtask

    always @(posedge clk) begin
        #SETTLE;
        if (asleep) check_asleep("on a rising edge in power-down");
    end

    always @(negedge clk) begin
        #SETTLE;
        if (asleep) check_asleep("on a falling edge in power-down");
    end

    always @(model.bias_en, model.latch_clk, model.dacn, model.halfn, model.rst_fg, model.sample, model.trimn,
             model.gain)
        if (asleep) fail("the front end moved in power-down");

    // waits
    // A missing EOC fails here, so that the bench goes on to its other cases.
    task automatic await_eoc(string name, int periods, output logic seen);
        seen = 1'b0;
        fork
            begin
                @(posedge eoc);
                seen = 1'b1;
            end
            #(periods * PERIOD);
        join_any
        disable fork;
        if (!seen) fail($sformatf("no EOC for %s within %0d periods", name, periods));
        #SETTLE;
    endtask

    task automatic idle(int periods, string where);
        int eocs_before;
        eocs_before = eoc_count;
        #(periods * PERIOD);
        if (eoc_count != eocs_before)
            fail($sformatf("%0d EOC %s, want none", eoc_count - eocs_before, where));
    endtask

    // one conversion in a train
    // The input is set where the last EOC rose, long before the sampling edge of the conversion that
    // follows, and that conversion's result must stand on D as the next EOC rises.
    task automatic convert(real position_lsb, int code, string name);
        logic seen;
        vin = position_lsb * LSB;
        await_eoc(name, FIRST_EOC_EDGE + 1, seen);
        if (seen && d !== 8'(code)) fail($sformatf("D is %0d for %s, want %0d", d, name, code));
    endtask

    // the train ends with the conversion that the last EOC started
    task automatic end_train();
        start = 1'b0;
        train_last = edges + CONVERSION_PERIODS;
    endtask

    // requests
    // START or EN rises a quarter period ahead of a rising edge, which is the first to see it, and the
    // input is set with it. Unless held, START falls one period later, so no other rising edge sees it.
    // The front end must sleep until the next rising edge.
    int request_edge;
    int start_latency = -1;
    int en_latency = -1;

    task automatic send_request(string input_name, logic hold, int code);
        @(negedge clk);
        #QUARTER;
        vin = code * LSB;
        if (input_name == "EN") en = 1'b1;
        else                    start = 1'b1;
        @(posedge clk);
        #QUARTER;
        request_edge = edges;
        train_first = edges + REQUEST_TO_EOC;
        train_last = hold ? NEVER : train_first;
        @(negedge clk);
        #QUARTER;
        if (!hold) start = 1'b0;
        asleep = 1'b0;
    endtask

    // The latency counts clock periods from the rising edge that first sees the request to the rising edge
    // of EOC. START itself rose a quarter period earlier.
    task automatic request(string input_name, logic hold, int code);
        string name;
        logic  seen;
        int    eocs_before;
        int    latency;
        name = $sformatf("code %0d, requested by %s", code, input_name);
        if (hold) name = {name, " held high"};
        else      name = {name, " for one period"};
        eocs_before = eoc_count;
        send_request(input_name, hold, code);
        await_eoc(name, REQUEST_TO_EOC + 1, seen);
        if (!seen) return;

        latency = edges - request_edge;
        if (latency != REQUEST_TO_EOC)
            fail($sformatf("EOC for %s rose %0d periods after the request, want %0d", name, latency,
                           REQUEST_TO_EOC));
        if (input_name == "EN") en_latency = latency > en_latency ? latency : en_latency;
        else                    start_latency = latency > start_latency ? latency : start_latency;
        if (d !== 8'(code)) fail($sformatf("D is %0d for %s, want %0d", d, name, code));

        if (!hold) begin
            fall_asleep($sformatf("as EOC rises for %s", name));
            idle(3, "after one START pulse");
            if (eoc_count != eocs_before + 1)
                fail($sformatf("%0d EOC for %s, want 1", eoc_count - eocs_before, name));
        end
    endtask

    // EN low in a search
    // EN falls in the low phase of the given period, and the front end powers down at once. The next
    // rising edge drops the search. No EOC may follow, and D keeps the last result.
    task automatic cut_by_en(int period, string name);
        logic [7:0] held;
        held = d;
        repeat (period) @(posedge clk);
        @(negedge clk);
        #QUARTER;
        en = 1'b0;
        train_last = edges;
        #SETTLE check_asleep($sformatf("just after EN fell in period %0d of %s", period, name));
        repeat (2) @(posedge clk);
        #SETTLE fall_asleep($sformatf("after EN fell in period %0d of %s", period, name));
        idle(CONVERSION_PERIODS + 2, $sformatf("after EN fell in %s", name));
        if (d !== held) fail($sformatf("D is %0d after EN fell in %s, want %0d", d, name, held));
    endtask

    // EN low with CLK stopped in a search
    // A host stops CLK in its low phase as it drops EN, in the given period of a train with START held
    // high. The front end must power down at once. EN rises again while CLK is stopped, and CLK restarts.
    // The interrupted search must be dropped, so the first EOC comes a whole request after the first
    // rising edge, and it carries the code of a new conversion.
    task automatic stop_clock_with_en(int period, int code, string name);
        logic [7:0] held;
        logic       seen;
        int         latency;
        held = d;
        repeat (period) @(posedge clk);
        @(negedge clk);
        #QUARTER;
        clk_run = 1'b0;
        en = 1'b0;
        train_last = edges;
        #SETTLE fall_asleep($sformatf("as EN fell with CLK stopped in period %0d of %s", period, name));
        #(5 * PERIOD);
        if (d !== held) fail($sformatf("D is %0d with CLK stopped in %s, want %0d", d, name, held));
        vin = code * LSB;
        en = 1'b1;
        #(2 * PERIOD);
        @(negedge clk_free);
        #QUARTER clk_run = 1'b1;
        @(posedge clk);
        #QUARTER;
        request_edge = edges;
        train_first = edges + REQUEST_TO_EOC;
        train_last = NEVER;
        @(negedge clk);
        #QUARTER asleep = 1'b0;
        await_eoc($sformatf("code %0d, first after CLK restarted in %s", code, name), REQUEST_TO_EOC + 1, seen);
        if (!seen) return;
        latency = edges - request_edge;
        if (latency != REQUEST_TO_EOC)
            fail($sformatf("EOC rose %0d periods after CLK restarted in %s, want %0d", latency, name,
                           REQUEST_TO_EOC));
        if (d !== 8'(code)) fail($sformatf("D is %0d after CLK restarted in %s, want %0d", d, name, code));
    endtask

    // trimmed conversion
    // The inputs are set where the last EOC rose, in period 0 of the conversion that they apply to, which is
    // then followed period by period. In reset RST_FG opens on the falling edge of period 1, HALFN is low and
    // SAMPLE is too while ZERO is high. The offset trim plates take their search levels at the edge that
    // starts period 2, the sign plate falling and the others rising, and GAIN stays put throughout. With
    // the ideal array the result is the input scaled by (256 + TRIM_G) / 256 and moved by TRIM_OS / 2 LSB,
    // the input taken as 0 under ZERO, rounded and clipped to the codes. Each case must sit at least
    // 1/16 LSB from a threshold.
    function automatic real trimmed_level(real position_lsb, int offset_code, int gain_code, logic zero_level);
        return (zero_level ? 0.0 : position_lsb * (256.0 + gain_code) / 256.0) + offset_code / 2.0 + 0.5;
    endfunction

    function automatic int clipped_code(real level);
        if (level < 1.0) return 0;
        if (level >= 256.0) return 255;
        return int'($floor(level));
    endfunction

    function automatic logic near_threshold(real level);
        real fraction;
        fraction = level - $floor(level);
        return level > -1.0 / 16 && level < 256.0 + 1.0 / 16 && (fraction < 1.0 / 16 || fraction > 15.0 / 16);
    endfunction

    task automatic check_period(int period, logic high, logic [5:0] offset_bits, string name);
        logic       want_rst_fg, want_sample, want_halfn;
        logic [5:0] want_trimn;
        logic       resetting;
        string      phase, where;
        resetting = period < 2;
        want_rst_fg = period == 0 || (period == 1 && high);
        want_sample = resetting && !zero;
        want_halfn = !resetting;
        want_trimn = {~(offset_bits[5] & resetting), ~(offset_bits[4:0] & {5{!resetting}})};
        if (high) phase = "high";
        else      phase = "low";
        where = $sformatf("in period %0d %s of %s", period, phase, name);
        if (model.rst_fg !== want_rst_fg || model.sample !== want_sample || model.halfn !== want_halfn)
            fail($sformatf("RST_FG is %b, SAMPLE %b and HALFN %b %s, want %b, %b and %b", model.rst_fg,
                           model.sample, model.halfn, where, want_rst_fg, want_sample, want_halfn));
        if (model.trimn !== want_trimn)
            fail($sformatf("TRIMN is %b %s, want %b", model.trimn, where, want_trimn));
        if (model.bias_en !== 1'b1)
            fail($sformatf("BIAS_EN is %b %s, want 1", model.bias_en, where));
        check_gain(where);
    endtask

    task automatic trimmed(real position_lsb, logic zero_level, int offset_code, int gain_code);
        string name;
        logic  seen;
        real   level;
        int    code;
        name = $sformatf("%.2f LSB with ZERO %b, TRIM_OS %0d and TRIM_G %0d", position_lsb, zero_level,
                         offset_code, gain_code);
        level = trimmed_level(position_lsb, offset_code, gain_code, zero_level);
        code = clipped_code(level);
        if (near_threshold(level)) fail($sformatf("%s lies within 1/16 LSB of a threshold", name));
        vin = position_lsb * LSB;
        zero = zero_level;
        trim_os = 6'(offset_code);
        trim_g = 4'(gain_code);
        #SETTLE check_gain($sformatf("as TRIM_G changed for %s", name));
        for (int period = 0; period < CONVERSION_PERIODS; period++) begin
            if (period > 0) @(posedge clk);
            #QUARTER check_period(period, 1'b1, trim_os, name);
            @(negedge clk);
            #QUARTER check_period(period, 1'b0, trim_os, name);
        end
        await_eoc(name, 2, seen);
        if (seen && d !== 8'(code)) fail($sformatf("D is %0d for %s, want %0d", d, name, code));
    endtask

    task automatic release_reset(time after_edge);
        @(posedge clk);
        #(after_edge) rst_n = 1'b1;
    endtask

    task automatic check_reset(string where);
        if (d !== 8'd0 || eoc !== 1'b0)
            fail($sformatf("D is %0d and EOC %b %s, want 0 and 0", d, eoc, where));
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("start_to_eoc_periods = %0d", start_latency);
        $display("en_to_eoc_periods = %0d", en_latency);
    endtask

    // limit by simulated time
    initial begin
        #((CONVERSIONS + 20) * CONVERSION_PERIODS * PERIOD + IDLE_PERIODS * PERIOD);
        fail("the bench did not end");
        report();
        $finish;
    end

    initial begin
        rst_n = 1'bx;
        #1_000 rst_n = 1'b0;
        #10_000 check_reset("in reset");
        #29_000 rst_n = 1'b1;

        // every code from power-up, EN and START high
        // Half an LSB from k is the threshold, so the inputs stop 1/64 LSB short of it on each side and
        // the code must still be k, also below zero and above full scale.
        for (int k = 0; k < 256; k++) begin
            convert(k - 0.5 + 1.0 / 64, k, $sformatf("code %0d at -(1/2 - 1/64) LSB", k));
            convert(k, k, $sformatf("code %0d at 0 LSB", k));
            convert(k + 0.5 - 1.0 / 64, k, $sformatf("code %0d at +(1/2 - 1/64) LSB", k));
        end

        // reset in the middle of a search
        vin = CUT_CODE * LSB;
        repeat (5) @(posedge clk);
        #30_000 rst_n = 1'b0;
        #1_000 check_reset("just after RST_N fell");
        @(posedge clk);
        #SETTLE check_reset("on the next rising edge in reset");
        release_reset(20_000);
        convert(AFTER_RESET_CODE, AFTER_RESET_CODE,
                $sformatf("code %0d at 0 LSB, first after the reset", AFTER_RESET_CODE));
        convert(LAST_CODE, LAST_CODE, $sformatf("code %0d at 0 LSB", LAST_CODE));

        // START low just after an EOC: the conversion under way finishes, and the front end sleeps
        end_train();
        convert(TRAIN_END_CODE, TRAIN_END_CODE, $sformatf("code %0d, last of the train", TRAIN_END_CODE));
        fall_asleep("as the train's last EOC rises");
        idle(5, "with START low");

        // one conversion for each one-period START pulse
        foreach (single_codes[i]) request("START", 1'b0, single_codes[i]);

        // START held high from power-down: back-to-back conversions, then the train ends
        request("START", 1'b1, held_codes[0]);
        for (int i = 1; i < 3; i++)
            convert(held_codes[i], held_codes[i], $sformatf("code %0d, START held high", held_codes[i]));
        end_train();
        convert(held_codes[3], held_codes[3],
                $sformatf("code %0d, last with START held high", held_codes[3]));
        fall_asleep("as the held train's last EOC rises");
        idle(3, "after the held train");

        // EN low in the middle of a search, with START held high throughout
        request("START", 1'b1, BEFORE_EN_CUT_CODE);
        vin = EN_CUT_CODE * LSB;
        cut_by_en(5, "a search with START held high");

        // EN back with START already high: whole conversions follow
        request("EN", 1'b1, en_back_codes[0]);
        convert(en_back_codes[1], en_back_codes[1],
                $sformatf("code %0d, second after EN rose", en_back_codes[1]));
        end_train();
        convert(en_back_codes[2], en_back_codes[2],
                $sformatf("code %0d, last after EN rose", en_back_codes[2]));
        fall_asleep("as the last EOC after EN rose");
        idle(3, "after the train that EN started");

        // EN low with CLK stopped, START held high throughout, then CLK restarted with EN high
        request("START", 1'b1, BEFORE_STOP_CODE);
        vin = STOP_CUT_CODE * LSB;
        stop_clock_with_en(4, after_stop_codes[0], "a search with START held high");
        end_train();
        convert(after_stop_codes[1], after_stop_codes[1],
                $sformatf("code %0d, last after CLK restarted", after_stop_codes[1]));
        fall_asleep("as the last EOC after CLK restarted");
        idle(3, "after the train that the restart started");

        // EN low in the middle of a single conversion, and EN back with START low wakes nothing
        send_request("START", 1'b0, SINGLE_CUT_CODE);
        @(posedge clk);
        cut_by_en(4, "a single conversion");
        @(negedge clk);
        #QUARTER en = 1'b1;
        idle(4, "after EN rose with START low");

        // the next single conversion is whole
        request("START", 1'b0, after_cut_codes[0]);

        // a START pulse while EN is low wakes nothing
        @(negedge clk);
        #QUARTER en = 1'b0;
        idle(3, "with EN low");
        @(negedge clk);
        #QUARTER start = 1'b1;
        #PERIOD start = 1'b0;
        idle(REQUEST_TO_EOC + 3, "after a START pulse with EN low");
        @(negedge clk);
        #QUARTER en = 1'b1;
        idle(3, "after EN rose with START low");
        request("START", 1'b0, after_cut_codes[1]);

        // trims and ZERO in a train with START held high, the last case ending it
        // The front end sleeps after it with the last codes still set, the offset sign bit among them.
        request("START", 1'b1, TRIM_START_CODE);
        for (int i = 0; i < TRIMMED; i++) begin
            if (i == TRIMMED - 1) end_train();
            trimmed(trim_inputs[i], trim_zeros[i][0], trim_offsets[i], trim_gains[i]);
        end
        fall_asleep("as the trimmed train's last EOC rises");
        idle(3, "after the trimmed train");

        // EN low in a trimmed search, where the offset trim plates must return to VSS at once
        asleep = 1'b0;
        trim_os = 6'(TRIM_CUT_OFFSET);
        trim_g = 4'(TRIM_CUT_GAIN);
        send_request("START", 1'b1, TRIM_CUT_CODE);
        cut_by_en(5, "a trimmed search");

        // the last EOC's fall
        #(PERIOD + HALF);
        report();
        $finish;
    end

endmodule

// Self-checking bench of lux_sar's RTL around the real-number model with an ideal array
`timescale 1ns / 1ps

module logic_tb;

    localparam time PERIOD = 100_000;
    localparam time HALF = PERIOD / 2;
    localparam time SETTLE = 1;
    localparam real VREF = 1.2;
    localparam real LSB = VREF / 256.0;
    localparam real UNIT = 20.0e-15;

    // The first EOC after a release rises on the twelfth rising edge, two for the synchronizer, one for
    // period 0 and nine more to the wrap.
    localparam int FIRST_EOC_EDGE = 12;
    localparam int CONVERSION_PERIODS = 10;

    // conversions after the sweep, the first cut by a reset
    localparam int CUT_CODE = 200;
    localparam int AFTER_RESET_CODE = 37;
    localparam int LAST_CODE = 90;
    localparam int CONVERSIONS = 3 * 256 + 3;

    logic clk = 1'b0;
    logic rst_n;
    real  vin = 0.0;
    real  vref = VREF;
    logic [7:0] d;
    logic eoc;

    int failures = 0;

    // ideal array, unit 20 fF
    lux_adc_model #(
        .C_IN(256.0 * UNIT), .C_HALF(0.5 * UNIT),
        .C_BIT0(1.0 * UNIT), .C_BIT1(2.0 * UNIT), .C_BIT2(4.0 * UNIT), .C_BIT3(8.0 * UNIT),
        .C_BIT4(16.0 * UNIT), .C_BIT5(32.0 * UNIT), .C_BIT6(64.0 * UNIT), .C_BIT7(128.0 * UNIT),
        .C_TOTAL(512.5 * UNIT), .OFFSET(0.0), .DROOP(0.0)
    ) model (.vin, .vref, .clk, .rst_n, .d, .eoc);

    always #HALF clk = ~clk;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0d us: %s", $time / 1000, message);
    endtask

    // EOC and D timing
    // Each rising edge is probed just after its update. EOC must be high in the period that starts on the
    // twelfth rising edge after a release and every tenth after it, and D may change only where EOC rises.
    int   edges = 0;
    logic want_eoc;
    logic eoc_before = 1'b0;
    logic [7:0] d_before = 8'd0;

    always @(negedge rst_n) edges = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) edges++;
        #SETTLE;
        if (rst_n === 1'b1) begin
            want_eoc = edges >= FIRST_EOC_EDGE && (edges - FIRST_EOC_EDGE) % CONVERSION_PERIODS == 0;
            if (eoc !== want_eoc)
                fail($sformatf("EOC is %b on rising edge %0d after the release, want %b",
                               eoc, edges, want_eoc));
            if (d !== d_before && !(eoc === 1'b1 && eoc_before === 1'b0))
                fail($sformatf("D changed from %0d to %0d where EOC did not rise", d_before, d));
        end
        eoc_before = eoc;
        d_before = d;
    end

    // changes between the rising edges
    always @(eoc)
        if (rst_n === 1'b1 && $time % PERIOD != HALF)
            fail($sformatf("EOC changed to %b away from a rising edge", eoc));

    always @(d)
        if (rst_n === 1'b1 && $time % PERIOD != HALF)
            fail($sformatf("D changed to %0d away from a rising edge", d));

    // one conversion
    // The input is set where the last EOC rose, long before the sampling edge of the conversion that
    // follows, and that conversion's result must stand on D as the next EOC rises.
    task automatic convert(real position_lsb, int code, string name);
        vin = position_lsb * LSB;
        @(posedge eoc);
        #SETTLE;
        if (d !== 8'(code)) fail($sformatf("D is %0d for %s, want %0d", d, name, code));
    endtask

    task automatic release_reset(time after_edge);
        @(posedge clk);
        #(after_edge) rst_n = 1'b1;
    endtask

    task automatic check_reset(string where);
        if (d !== 8'd0 || eoc !== 1'b0)
            fail($sformatf("D is %0d and EOC %b %s, want 0 and 0", d, eoc, where));
    endtask

    // limit by simulated time
    initial begin
        #((CONVERSIONS + 20) * CONVERSION_PERIODS * PERIOD);
        fail("the bench did not end");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        rst_n = 1'bx;
        #1_000 rst_n = 1'b0;
        #10_000 check_reset("in reset");
        #29_000 rst_n = 1'b1;

        // every code from power-up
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

        // the last EOC's fall
        #(PERIOD + HALF);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

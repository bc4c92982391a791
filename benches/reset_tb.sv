// Reset test of lux_sar: no output may be unknown from the first clock edge in reset on
`timescale 1ns / 1ps

module reset_tb;

    localparam time PERIOD = 100_000;
    localparam time HALF = PERIOD / 2;
    localparam int  REPORTED = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b1;
    logic       start = 1'b1;
    logic       cmp;
    logic       rst_fg, sample, halfn, bias_en, latch_clk, eoc;
    logic [7:0] dacn, d;
    logic [5:0] trimn;
    logic [3:0] gain;

    // trim inputs, set to other codes in reset below
    logic       zero = 1'b0;
    logic [5:0] trim_os = 6'b101011;
    logic [3:0] trim_g = 4'b1011;

    logic armed = 1'b0;
    int   unknown_outputs = 0;
    int   seed = 11;

    lux_sar dut (.clk, .rst_n, .en, .start, .zero, .trim_os, .trim_g, .cmp, .rst_fg, .sample, .halfn, .dacn,
                 .trimn, .gain, .bias_en, .latch_clk, .d, .eoc);

    always #HALF clk = ~clk;

    // comparator
    // It is unknown in reset, wherever every plate is at VSS and while the front end is powered down,
    // since the logic must ignore it there, and a fixed-seed random decision during the search.
    initial cmp = 1'bx;

    always @(negedge latch_clk)
        if (rst_n !== 1'b1 || dacn === 8'hff || bias_en !== 1'b1) cmp <= 1'bx;
        else                                                      cmp <= 1'($random(seed));

    always @(negedge rst_n) cmp = 1'bx;

    // One vector a call, because Icarus 13 can return 1 from $isunknown on a concatenation of known bits.
    task automatic check(string name, logic unknown, string value);
        if (!armed || !unknown) return;
        unknown_outputs++;
        if (unknown_outputs <= REPORTED)
            $display("unknown %s at %0d ns: %s", name, $time, value);
    endtask

    task automatic check_all();
        check("rst_fg", $isunknown(rst_fg), $sformatf("%b", rst_fg));
        check("sample", $isunknown(sample), $sformatf("%b", sample));
        check("halfn", $isunknown(halfn), $sformatf("%b", halfn));
        check("dacn", $isunknown(dacn), $sformatf("%b", dacn));
        check("trimn", $isunknown(trimn), $sformatf("%b", trimn));
        check("gain", $isunknown(gain), $sformatf("%b", gain));
        check("bias_en", $isunknown(bias_en), $sformatf("%b", bias_en));
        check("latch_clk", $isunknown(latch_clk), $sformatf("%b", latch_clk));
        check("d", $isunknown(d), $sformatf("%b", d));
        check("eoc", $isunknown(eoc), $sformatf("%b", eoc));
    endtask

    // at every change
    always @(rst_fg) check("rst_fg", $isunknown(rst_fg), $sformatf("%b", rst_fg));
    always @(sample) check("sample", $isunknown(sample), $sformatf("%b", sample));
    always @(halfn)  check("halfn", $isunknown(halfn), $sformatf("%b", halfn));
    always @(dacn)   check("dacn", $isunknown(dacn), $sformatf("%b", dacn));
    always @(trimn)  check("trimn", $isunknown(trimn), $sformatf("%b", trimn));
    always @(gain)   check("gain", $isunknown(gain), $sformatf("%b", gain));
    always @(bias_en) check("bias_en", $isunknown(bias_en), $sformatf("%b", bias_en));
    always @(latch_clk) check("latch_clk", $isunknown(latch_clk), $sformatf("%b", latch_clk));
    always @(d)      check("d", $isunknown(d), $sformatf("%b", d));
    always @(eoc)    check("eoc", $isunknown(eoc), $sformatf("%b", eoc));

    // at each clock edge, before and after its update
    always @(clk) begin
        armed = 1'b1;
        check_all();
        #1 check_all();
    end

    initial begin
        // power-up in reset
        rst_n = 1'bx;
        #1_000 rst_n = 1'b0;

        // three periods in reset, then a release in the low phase
        repeat (3) @(posedge clk);
        #90_000 rst_n = 1'b1;

        // four conversions and a reset in the middle of the fifth
        repeat (2 + 4 * 10 + 6) @(posedge clk);
        #30_000 rst_n = 1'b0;

        // ZERO and other trim codes while in reset, then a release in the high phase and three conversions
        repeat (2) @(posedge clk);
        {zero, trim_os, trim_g} = {1'b1, 6'b011111, 4'b0111};
        #20_000 rst_n = 1'b1;
        repeat (3 + 3 * 10) @(posedge clk);

        // START low: the conversion under way finishes and the front end sleeps
        #75_000 start = 1'b0;
        repeat (15) @(posedge clk);

        // two single conversions, each START pulse one period long
        repeat (2) begin
            #75_000 start = 1'b1;
            #PERIOD start = 1'b0;
            repeat (14) @(posedge clk);
        end

        // START held high from power-down, and EN low in the middle of the second search
        #75_000 start = 1'b1;
        repeat (2 + 10 + 5) @(posedge clk);
        #75_000 en = 1'b0;
        repeat (6) @(posedge clk);

        // EN back with START high for two conversions, then EN low between conversions with START low
        #75_000 en = 1'b1;
        repeat (2 + 2 * 10) @(posedge clk);
        #75_000 start = 1'b0;
        repeat (12) @(posedge clk);
        #75_000 en = 1'b0;
        repeat (3) @(posedge clk);

        // a START pulse with EN low, and EN back with START low
        #75_000 start = 1'b1;
        #PERIOD start = 1'b0;
        repeat (4) @(posedge clk);
        #75_000 en = 1'b1;
        repeat (4) @(posedge clk);

        // a reset with EN low and a release into power-down, then EN back with START high
        #75_000 {en, start} = 2'b01;
        repeat (2) @(posedge clk);
        #75_000 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #75_000 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #75_000 en = 1'b1;
        repeat (2 + 10 + 3) @(posedge clk);

        // a reset with START low, whose period 0 goes to sleep, and one single conversion with other trim codes
        #75_000 start = 1'b0;
        repeat (2) @(posedge clk);
        #75_000 rst_n = 1'b0;
        {zero, trim_os, trim_g} = {1'b0, 6'b100000, 4'b1000};
        repeat (2) @(posedge clk);
        #75_000 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #75_000 start = 1'b1;
        #PERIOD start = 1'b0;
        repeat (14) @(posedge clk);
        #HALF;

        if (unknown_outputs > REPORTED)
            $display("%0d more unknown outputs not listed", unknown_outputs - REPORTED);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

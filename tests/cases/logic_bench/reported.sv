// the figure and two reported counts
module reported;
    initial begin
        $display("FAIL at 1 us: first");
        $display("failures = 1");
        $display("start_to_eoc_periods = 11");
        $display("en_to_eoc_periods = 12");
        $finish;
    end
endmodule

// three failures and their lines
module counted;
    initial begin
        $display("FAIL at 1 us: first");
        $display("FAIL at 2 us: second");
        $display("FAIL at 3 us: third");
        $display("failures = 3");
        $finish;
    end
endmodule

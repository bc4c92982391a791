// the figure on two lines
module twice;
    initial begin
        $display("failures = 0");
        $display("failures = 2");
        $finish;
    end
endmodule

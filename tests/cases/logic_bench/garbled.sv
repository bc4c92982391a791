// a figure that is not a count
module garbled;
    initial begin
        $display("failures = 3x");
        $finish;
    end
endmodule

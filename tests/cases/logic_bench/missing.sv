// a run that ends without its figure
module missing;
    initial begin
        $display("FAIL at 1 us: first");
        $finish;
    end
endmodule

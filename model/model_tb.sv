// Drives lux_adc_model as the transistor benches drive the converter and prints each conversion's code
`timescale 1ns / 1ps

module model_tb;

    // the model's parameters, set with iverilog -P from block runs
    parameter real C_IN    = 5.12e-12;
    parameter real C_HALF  = 10.0e-15;
    parameter real C_BIT0  = 20.0e-15;
    parameter real C_BIT1  = 40.0e-15;
    parameter real C_BIT2  = 80.0e-15;
    parameter real C_BIT3  = 160.0e-15;
    parameter real C_BIT4  = 320.0e-15;
    parameter real C_BIT5  = 640.0e-15;
    parameter real C_BIT6  = 1.28e-12;
    parameter real C_BIT7  = 2.56e-12;
    parameter real C_TOTAL = 10.45e-12;
    parameter real OFFSET  = 0.0;
    parameter real DROOP_LOW  = 0.0;
    parameter real DROOP_HIGH = 0.0;
    parameter real GATE_LOW   = -0.27;
    parameter real GATE_HIGH  = 0.27;
    parameter real VREF    = 1.2;

    localparam time HALF = 50_000;

    real        vin = 0.0;
    real        vref = VREF;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b1;
    logic       start = 1'b1;
    logic [7:0] d;
    logic       eoc;

    lux_adc_model #(
        .C_IN(C_IN), .C_HALF(C_HALF), .C_BIT0(C_BIT0), .C_BIT1(C_BIT1), .C_BIT2(C_BIT2), .C_BIT3(C_BIT3),
        .C_BIT4(C_BIT4), .C_BIT5(C_BIT5), .C_BIT6(C_BIT6), .C_BIT7(C_BIT7), .C_TOTAL(C_TOTAL),
        .OFFSET(OFFSET), .DROOP_LOW(DROOP_LOW), .DROOP_HIGH(DROOP_HIGH), .GATE_LOW(GATE_LOW),
        .GATE_HIGH(GATE_HIGH)
    ) adc (.vin, .vref, .clk, .rst_n, .en, .start, .d, .eoc);

    // clock and reset as in the conversion bench
    // CLK rises at 50 us and every 100 us after, RST_N is released at 40 us, and EN and START stay high.
    initial begin
        #HALF;
        forever begin
            clk = 1'b1;
            #HALF clk = 1'b0;
            #HALF;
        end
    end

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #39_999 rst_n = 1'b1;
    end

    // one code a conversion, read half a period after EOC rises
    task automatic report(real volts);
        @(posedge eoc);
        #HALF;
        if ($isunknown(d)) begin
            $display("model_tb: unknown code at %0t", $time);
            $fatal(1);
        end
        $display("vin_v = %.9f code = %0d", volts, d);
    endtask

    // Two voltages with the step 0.6 ms after the start, as in the conversion bench, or a ramp that
    // moves at each EOC, while the input plate is on IN for the next sample.
    real first, second, ramp_from, ramp_step;
    int  ramp_count;

    initial begin
        if ($value$plusargs("first=%f", first) && $value$plusargs("second=%f", second)) begin
            vin = first;
            fork
                #600_000 vin = second;
                begin
                    report(first);
                    report(second);
                end
            join
        end else if ($value$plusargs("ramp_from=%f", ramp_from) && $value$plusargs("ramp_step=%f", ramp_step)
                     && $value$plusargs("ramp_count=%d", ramp_count)) begin
            vin = ramp_from;
            @(posedge eoc);
            for (int k = 0; k < ramp_count; k++) begin
                vin = ramp_from + k * ramp_step;
                @(posedge eoc);
                #HALF $display("%.9f %0d", vin, d);
            end
        end else begin
            $display("model_tb: give +first= and +second=, or +ramp_from=, +ramp_step= and +ramp_count=");
            $fatal(1);
        end
        $finish;
    end

endmodule

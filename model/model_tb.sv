// Drives lux_adc_model as the transistor benches drive the converter and prints each conversion's code
`timescale 1ns / 1ps

module model_tb;

    // the model's parameters, set with iverilog -P from block runs
    parameter real C_IN    = 4.96e-12;
    parameter real C_HALF  = 10.0e-15;
    parameter real C_BIT0  = 20.0e-15;
    parameter real C_BIT1  = 40.0e-15;
    parameter real C_BIT2  = 80.0e-15;
    parameter real C_BIT3  = 160.0e-15;
    parameter real C_BIT4  = 320.0e-15;
    parameter real C_BIT5  = 640.0e-15;
    parameter real C_BIT6  = 1.28e-12;
    parameter real C_BIT7  = 2.56e-12;
    parameter real C_GAIN0 = 20.0e-15;
    parameter real C_GAIN1 = 40.0e-15;
    parameter real C_GAIN2 = 80.0e-15;
    parameter real C_GAIN3 = 160.0e-15;
    parameter real C_TRIM0 = -10.0e-15;
    parameter real C_TRIM1 = -20.0e-15;
    parameter real C_TRIM2 = -40.0e-15;
    parameter real C_TRIM3 = -80.0e-15;
    parameter real C_TRIM4 = -160.0e-15;
    parameter real C_TRIM5 = -320.0e-15;
    parameter real C_TOTAL = 10.59e-12;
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
    logic       zero = 1'b0;
    logic [5:0] trim_os = 6'd0;
    logic [3:0] trim_g = 4'd0;
    logic [7:0] d;
    logic       eoc;

    lux_adc_model #(
        .C_IN(C_IN), .C_HALF(C_HALF), .C_BIT0(C_BIT0), .C_BIT1(C_BIT1), .C_BIT2(C_BIT2), .C_BIT3(C_BIT3),
        .C_BIT4(C_BIT4), .C_BIT5(C_BIT5), .C_BIT6(C_BIT6), .C_BIT7(C_BIT7), .C_GAIN0(C_GAIN0),
        .C_GAIN1(C_GAIN1), .C_GAIN2(C_GAIN2), .C_GAIN3(C_GAIN3), .C_TRIM0(C_TRIM0), .C_TRIM1(C_TRIM1),
        .C_TRIM2(C_TRIM2), .C_TRIM3(C_TRIM3), .C_TRIM4(C_TRIM4), .C_TRIM5(C_TRIM5), .C_TOTAL(C_TOTAL),
        .OFFSET(OFFSET), .DROOP_LOW(DROOP_LOW), .DROOP_HIGH(DROOP_HIGH), .GATE_LOW(GATE_LOW),
        .GATE_HIGH(GATE_HIGH)
    ) adc (.vin, .vref, .clk, .rst_n, .en, .start, .zero, .trim_os, .trim_g, .d, .eoc);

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
    task automatic wait_code();
        @(posedge eoc);
        #HALF;
        if ($isunknown(d)) begin
            $display("model_tb: unknown code at %0t", $time);
            $fatal(1);
        end
    endtask

    task automatic report(real volts);
        wait_code();
        $display("vin_v = %.9f code = %0d", volts, d);
    endtask

    // Two voltages with the step 0.6 ms after the start, as in the conversion bench, a ramp that moves at
    // each EOC while the input plate is on IN for the next sample, or conversions asked for one a line on
    // standard input ("vin zero trim_os trim_g", the codes signed), each answered with its code.
    real first, second, ramp_from, ramp_step;
    int  ramp_count;
    int  requests;
    int  fields;
    int  zero_level, offset_code, gain_code;
    real request_vin;
    string line;

    localparam int STDIN = 32'h8000_0000;
    localparam int STDOUT = 32'h8000_0001;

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
        end else if ($test$plusargs("requests")) begin
            @(posedge eoc);
            #HALF;
            requests = 0;
            while ($fgets(line, STDIN) > 0) begin
                fields = $sscanf(line, "%f %d %d %d", request_vin, zero_level, offset_code, gain_code);
                if (fields != 4 || zero_level < 0 || zero_level > 1 || offset_code < -32 || offset_code > 31
                    || gain_code < -8 || gain_code > 7) begin
                    $display("model_tb: cannot read the request %s", line);
                    $fatal(1);
                end
                vin = request_vin;
                zero = zero_level[0];
                trim_os = offset_code[5:0];
                trim_g = gain_code[3:0];
                wait_code();
                $display("code = %0d", d);
                $fflush(STDOUT);
                requests++;
            end
            $display("requests = %0d", requests);
        end else begin
            $display("model_tb: give +first= and +second=, +ramp_from=, +ramp_step= and +ramp_count=, or +requests");
            $fatal(1);
        end
        $finish;
    end

endmodule

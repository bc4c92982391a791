* lux_adc as spice/lux_adc.spice wires it, with the logic co-simulated
.subckt lux_adc_cosim VDD VSS VREF IBIAS IN CLK RST_N EN START ZERO TRIM_OS0 TRIM_OS1 TRIM_OS2 TRIM_OS3 TRIM_OS4
+ TRIM_OS5 TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 D0 D1 D2 D3 D4 D5 D6 D7 EOC
xfront VDD VDD VSS VREF IBIAS bias_en IN latch_clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5
+ dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 cmp lux_frontend
xsar CLK RST_N EN START ZERO TRIM_OS0 TRIM_OS1 TRIM_OS2 TRIM_OS3 TRIM_OS4 TRIM_OS5 TRIM_G0 TRIM_G1 TRIM_G2
+ TRIM_G3 cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3
+ trimn4 trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk D0 D1 D2 D3 D4 D5 D6 D7 EOC VDD VSS lux_sar_cosim
.ends lux_adc_cosim

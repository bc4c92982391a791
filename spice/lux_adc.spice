* lux_adc: 8-bit floating-gate SAR converter, the analog front end and the SAR logic
.subckt lux_adc VDD VSS VREF IBIAS IN CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 EOC

xfront VDD VDD VSS VREF IBIAS IN CLK rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7
+ cmp lux_frontend
xsar CLK RST_N cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7
+ D0 D1 D2 D3 D4 D5 D6 D7 EOC VDD VSS lux_sar

.ends lux_adc

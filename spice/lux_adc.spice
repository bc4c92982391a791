* lux_adc: 8-bit floating-gate SAR converter, top level wiring the blocks
.subckt lux_adc VDD VSS VREF IBIAS IN CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 EOC

* blocks
xcore pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 rst_fg vr da dd tail VSS lux_fgcore
xpreamp da dd tail vbn vbp VDD VSS lux_preamp
xbias IBIAS vbn vbp vr VDD VSS lux_bias
xlatch dd da CLK cmp cmpb VDD VSS lux_latch
xplate sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 IN pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7
+ VREF VDD VSS lux_plate
xsar CLK RST_N cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7
+ D0 D1 D2 D3 D4 D5 D6 D7 EOC VDD VSS lux_sar

* estimated wire loads between blocks
* The core is about 120 um square and the logic sits beside it, so we take 0.1 fF/um of metal 2 over
* substrate and a route of 50 to 300 um for each net. These go once the layout is extracted.
cwire_pin pin VSS 30f
cwire_ph ph VSS 15f
cwire_pb0 pb0 VSS 15f
cwire_pb1 pb1 VSS 15f
cwire_pb2 pb2 VSS 15f
cwire_pb3 pb3 VSS 15f
cwire_pb4 pb4 VSS 20f
cwire_pb5 pb5 VSS 20f
cwire_pb6 pb6 VSS 25f
cwire_pb7 pb7 VSS 30f
cwire_rst_fg rst_fg VSS 20f
cwire_vr vr VSS 20f
cwire_da da VSS 10f
cwire_dd dd VSS 10f
cwire_tail tail VSS 5f
cwire_vbn vbn VSS 10f
cwire_vbp vbp VSS 10f
cwire_cmp cmp VSS 10f
cwire_sample sample VSS 10f
cwire_halfn halfn VSS 10f
cwire_dacn0 dacn0 VSS 10f
cwire_dacn1 dacn1 VSS 10f
cwire_dacn2 dacn2 VSS 10f
cwire_dacn3 dacn3 VSS 10f
cwire_dacn4 dacn4 VSS 10f
cwire_dacn5 dacn5 VSS 10f
cwire_dacn6 dacn6 VSS 10f
cwire_dacn7 dacn7 VSS 10f

.ends lux_adc

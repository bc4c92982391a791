* lux_frontend: the analog blocks of lux_adc and the estimated wires between them and to the logic
* VDDA feeds the preamplifier alone, so that a testbench can read its tail current; lux_adc ties it to VDD.
.subckt lux_frontend VDD VDDA VSS VREF IBIAS EN IN CLK RST_FG SAMPLE HALFN DACN0 DACN1 DACN2 DACN3 DACN4 DACN5
+ DACN6 DACN7 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 GAIN0 GAIN1 GAIN2 GAIN3 CMP

* blocks
xcore pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pg0 pg1 pg2 pg3 pt0 pt1 pt2 pt3 pt4 pt5 RST_FG vr da dd tail VSS
+ lux_fgcore
xpreamp da dd tail vbn vbp VDDA VSS lux_preamp
xbias EN IBIAS vbn vbp vr VDD VSS lux_bias
xlatch dd da CLK CMP cmpb VDD VSS lux_latch
xplate SAMPLE HALFN DACN0 DACN1 DACN2 DACN3 DACN4 DACN5 DACN6 DACN7 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5
+ GAIN0 GAIN1 GAIN2 GAIN3 IN pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pt0 pt1 pt2 pt3 pt4 pt5 pg0 pg1 pg2 pg3
+ VREF VDD VSS lux_plate

* estimated wire loads
* The drawn core (341 x 86 um) is simulated from its extraction, which holds every wire inside it.
* What stays estimated is the route from the other blocks to the core's ports and between the
* blocks: 0.1 fF/um of metal 2 over substrate and about 100 um a net, since the plate drivers,
* the preamplifier and the bias sit along the core's long side and the logic beside them.
cwire_pin pin VSS 10f
cwire_ph ph VSS 10f
cwire_pb0 pb0 VSS 10f
cwire_pb1 pb1 VSS 10f
cwire_pb2 pb2 VSS 10f
cwire_pb3 pb3 VSS 10f
cwire_pb4 pb4 VSS 10f
cwire_pb5 pb5 VSS 10f
cwire_pb6 pb6 VSS 10f
cwire_pb7 pb7 VSS 10f
cwire_pt0 pt0 VSS 10f
cwire_pt1 pt1 VSS 10f
cwire_pt2 pt2 VSS 10f
cwire_pt3 pt3 VSS 10f
cwire_pt4 pt4 VSS 10f
cwire_pt5 pt5 VSS 10f
cwire_pg0 pg0 VSS 10f
cwire_pg1 pg1 VSS 10f
cwire_pg2 pg2 VSS 10f
cwire_pg3 pg3 VSS 10f
cwire_rst_fg RST_FG VSS 20f
cwire_vr vr VSS 10f
cwire_da da VSS 10f
cwire_dd dd VSS 10f
cwire_tail tail VSS 5f
cwire_vbn vbn VSS 10f
cwire_vbp vbp VSS 10f
cwire_cmp CMP VSS 10f
cwire_en EN VSS 10f
cwire_clk CLK VSS 10f
cwire_sample SAMPLE VSS 10f
cwire_halfn HALFN VSS 10f
cwire_dacn0 DACN0 VSS 10f
cwire_dacn1 DACN1 VSS 10f
cwire_dacn2 DACN2 VSS 10f
cwire_dacn3 DACN3 VSS 10f
cwire_dacn4 DACN4 VSS 10f
cwire_dacn5 DACN5 VSS 10f
cwire_dacn6 DACN6 VSS 10f
cwire_dacn7 DACN7 VSS 10f
cwire_trimn0 TRIMN0 VSS 10f
cwire_trimn1 TRIMN1 VSS 10f
cwire_trimn2 TRIMN2 VSS 10f
cwire_trimn3 TRIMN3 VSS 10f
cwire_trimn4 TRIMN4 VSS 10f
cwire_trimn5 TRIMN5 VSS 10f
cwire_gain0 GAIN0 VSS 10f
cwire_gain1 GAIN1 VSS 10f
cwire_gain2 GAIN2 VSS 10f
cwire_gain3 GAIN3 VSS 10f

.ends lux_frontend

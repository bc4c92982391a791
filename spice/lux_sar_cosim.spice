* lux_sar_cosim: lux_sar's gate netlist run by Icarus inside the transient, with kit cells at its pins
* The benches that include this cell also carry the d_cosim model lux_sar_logic, which loads the gate netlist
* as rtl/lux_sar_cosim.sv wraps it (make cosim). Its .model line names the file from the project's root,
* which a cell's netlist cannot do.
.subckt lux_sar_cosim CLK RST_N EN START ZERO TRIM_OS0 TRIM_OS1 TRIM_OS2 TRIM_OS3 TRIM_OS4 TRIM_OS5 TRIM_G0
+ TRIM_G1 TRIM_G2 TRIM_G3 CMP RST_FG SAMPLE HALFN DACN0 DACN1 DACN2 DACN3 DACN4 DACN5 DACN6 DACN7 TRIMN0 TRIMN1
+ TRIMN2 TRIMN3 TRIMN4 TRIMN5 GAIN0 GAIN1 GAIN2 GAIN3 BIAS_EN LATCH_CLK D0 D1 D2 D3 D4 D5 D6 D7 EOC VDD VSS

* input cells
* Each input sees a kit buffer and a capacitor that together make up the load of its net in lux_sar: the
* tt Liberty's pin capacitances of every cell on it, and the wire estimate of lux_sar.spice.
* CLK: clkinv_1, nand2_1, four dfrtp_1 and three dfrtn_1 clock pins, 17.9 fF, wire 10.5 fF
xclk CLK VSS VSS VDD VDD clk_cell sky130_fd_sc_hd__clkbuf_1
cclk CLK VSS 26.3f
* RST_N: and2_0, five reset pins, one set pin and the first synchronizer's D, 24.9 fF, wire 9.5 fF
xrst_n RST_N VSS VSS VDD VDD rst_n_cell sky130_fd_sc_hd__buf_1
crst_n RST_N VSS 32.3f
* EN: nor2_1, and2_0 and the first synchronizer's D, 6.0 fF, wire 4.5 fF
xen EN VSS VSS VDD VDD en_cell sky130_fd_sc_hd__buf_1
cen EN VSS 8.3f
* START: a dfrtp_1 D, 2.0 fF, wire 2.5 fF
xstart START VSS VSS VDD VDD start_cell sky130_fd_sc_hd__buf_1
cstart START VSS 2.4f
* ZERO: nor2_1, 2.4 fF, wire 2.5 fF
xzero ZERO VSS VSS VDD VDD zero_cell sky130_fd_sc_hd__buf_1
czero ZERO VSS 2.8f

* TRIM_OS0 to TRIM_OS4: nand2_1, 2.3 fF, wire 2.5 fF
xtrim_os0 TRIM_OS0 VSS VSS VDD VDD trim_os0_cell sky130_fd_sc_hd__buf_1
ctrim_os0 TRIM_OS0 VSS 2.7f
xtrim_os1 TRIM_OS1 VSS VSS VDD VDD trim_os1_cell sky130_fd_sc_hd__buf_1
ctrim_os1 TRIM_OS1 VSS 2.7f
xtrim_os2 TRIM_OS2 VSS VSS VDD VDD trim_os2_cell sky130_fd_sc_hd__buf_1
ctrim_os2 TRIM_OS2 VSS 2.7f
xtrim_os3 TRIM_OS3 VSS VSS VDD VDD trim_os3_cell sky130_fd_sc_hd__buf_1
ctrim_os3 TRIM_OS3 VSS 2.7f
xtrim_os4 TRIM_OS4 VSS VSS VDD VDD trim_os4_cell sky130_fd_sc_hd__buf_1
ctrim_os4 TRIM_OS4 VSS 2.7f
* TRIM_OS5: nand3_1, 2.4 fF, wire 2.5 fF
xtrim_os5 TRIM_OS5 VSS VSS VDD VDD trim_os5_cell sky130_fd_sc_hd__buf_1
ctrim_os5 TRIM_OS5 VSS 2.8f

* TRIM_G0 to TRIM_G2: buf_1, 2.1 fF, wire 2.5 fF
xtrim_g0 TRIM_G0 VSS VSS VDD VDD trim_g0_cell sky130_fd_sc_hd__buf_1
ctrim_g0 TRIM_G0 VSS 2.5f
xtrim_g1 TRIM_G1 VSS VSS VDD VDD trim_g1_cell sky130_fd_sc_hd__buf_1
ctrim_g1 TRIM_G1 VSS 2.5f
xtrim_g2 TRIM_G2 VSS VSS VDD VDD trim_g2_cell sky130_fd_sc_hd__buf_1
ctrim_g2 TRIM_G2 VSS 2.5f
* TRIM_G3: clkinv_1, 3.1 fF, wire 2.5 fF
xtrim_g3 TRIM_G3 VSS VSS VDD VDD trim_g3_cell sky130_fd_sc_hd__buf_1
ctrim_g3 TRIM_G3 VSS 3.5f

* CMP: six gate inputs of the search register's next-state logic, 13.5 fF, wire 7.5 fF
xcmp CMP VSS VSS VDD VDD cmp_cell sky130_fd_sc_hd__buf_1
ccmp CMP VSS 18.9f

abridge_in [clk_cell rst_n_cell en_cell start_cell zero_cell trim_os0_cell trim_os1_cell trim_os2_cell
+ trim_os3_cell trim_os4_cell trim_os5_cell trim_g0_cell trim_g1_cell trim_g2_cell trim_g3_cell cmp_cell]
+ [clk_d rst_n_d en_d start_d zero_d trim_os0_d trim_os1_d trim_os2_d trim_os3_d trim_os4_d trim_os5_d
+ trim_g0_d trim_g1_d trim_g2_d trim_g3_d cmp_d] lux_sar_sense
.model lux_sar_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}

* the gate netlist
* The ports follow the module of rtl/lux_sar_cosim.sv, buses from the most significant bit. Every pin is
* driven by a kit inverter below, so the outputs that leave the module inverted (RST_FG, HALFN, DACN, TRIMN,
* GAIN3 and LATCH_CLK) pass straight to their bridge and the others are inverted here.
acosim [clk_d rst_n_d en_d start_d zero_d trim_os5_d trim_os4_d trim_os3_d trim_os2_d trim_os1_d trim_os0_d
+ trim_g3_d trim_g2_d trim_g1_d trim_g0_d cmp_d]
+ [rst_fg_d ~sample_d halfn_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+ trimn5_d trimn4_d trimn3_d trimn2_d trimn1_d trimn0_d gain3_d ~gain2_d ~gain1_d ~gain0_d
+ ~bias_en_d latch_clk_d ~d7_d ~d6_d ~d5_d ~d4_d ~d3_d ~d2_d ~d1_d ~d0_d ~eoc_d] lux_sar_logic

abridge_out [rst_fg_d sample_d halfn_d dacn0_d dacn1_d dacn2_d dacn3_d dacn4_d dacn5_d dacn6_d dacn7_d
+ trimn0_d trimn1_d trimn2_d trimn3_d trimn4_d trimn5_d gain0_d gain1_d gain2_d gain3_d
+ bias_en_d latch_clk_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d eoc_d]
+ [rst_fg_n sample_n halfn_n dacn0_n dacn1_n dacn2_n dacn3_n dacn4_n dacn5_n dacn6_n dacn7_n
+ trimn0_n trimn1_n trimn2_n trimn3_n trimn4_n trimn5_n gain0_n gain1_n gain2_n gain3_n
+ bias_en_n latch_clk_n d0_n d1_n d2_n d3_n d4_n d5_n d6_n d7_n eoc_n] lux_sar_drive
.model lux_sar_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* output cells
* Each pin is driven by a kit inverter with the output stage of the cell that drives it in lux_sar, and
* carries the pin loads that lux_sar puts on it inside the block and its wire estimate.
* RST_FG: a21oi_1, wire 1.5 fF
xrst_fg rst_fg_n VSS VSS VDD VDD RST_FG sky130_fd_sc_hd__inv_1
crst_fg RST_FG VSS 1.5f
* SAMPLE: nor2_1, wire 1.5 fF
xsample sample_n VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__inv_1
csample SAMPLE VSS 1.5f
* HALFN: nand2_1, SAMPLE's nor2_1 2.4 fF, wire 2.5 fF
xhalfn halfn_n VSS VSS VDD VDD HALFN sky130_fd_sc_hd__inv_1
chalfn HALFN VSS 4.9f

* DACN7 to DACN0: nand2_1, wire 1.5 fF
xdacn7 dacn7_n VSS VSS VDD VDD DACN7 sky130_fd_sc_hd__inv_1
cdacn7 DACN7 VSS 1.5f
xdacn6 dacn6_n VSS VSS VDD VDD DACN6 sky130_fd_sc_hd__inv_1
cdacn6 DACN6 VSS 1.5f
xdacn5 dacn5_n VSS VSS VDD VDD DACN5 sky130_fd_sc_hd__inv_1
cdacn5 DACN5 VSS 1.5f
xdacn4 dacn4_n VSS VSS VDD VDD DACN4 sky130_fd_sc_hd__inv_1
cdacn4 DACN4 VSS 1.5f
xdacn3 dacn3_n VSS VSS VDD VDD DACN3 sky130_fd_sc_hd__inv_1
cdacn3 DACN3 VSS 1.5f
xdacn2 dacn2_n VSS VSS VDD VDD DACN2 sky130_fd_sc_hd__inv_1
cdacn2 DACN2 VSS 1.5f
xdacn1 dacn1_n VSS VSS VDD VDD DACN1 sky130_fd_sc_hd__inv_1
cdacn1 DACN1 VSS 1.5f
xdacn0 dacn0_n VSS VSS VDD VDD DACN0 sky130_fd_sc_hd__inv_1
cdacn0 DACN0 VSS 1.5f

* TRIMN0 to TRIMN4: nand2_1, TRIMN5: nand3_1, wire 1.5 fF
xtrimn0 trimn0_n VSS VSS VDD VDD TRIMN0 sky130_fd_sc_hd__inv_1
ctrimn0 TRIMN0 VSS 1.5f
xtrimn1 trimn1_n VSS VSS VDD VDD TRIMN1 sky130_fd_sc_hd__inv_1
ctrimn1 TRIMN1 VSS 1.5f
xtrimn2 trimn2_n VSS VSS VDD VDD TRIMN2 sky130_fd_sc_hd__inv_1
ctrimn2 TRIMN2 VSS 1.5f
xtrimn3 trimn3_n VSS VSS VDD VDD TRIMN3 sky130_fd_sc_hd__inv_1
ctrimn3 TRIMN3 VSS 1.5f
xtrimn4 trimn4_n VSS VSS VDD VDD TRIMN4 sky130_fd_sc_hd__inv_1
ctrimn4 TRIMN4 VSS 1.5f
xtrimn5 trimn5_n VSS VSS VDD VDD TRIMN5 sky130_fd_sc_hd__inv_1
ctrimn5 TRIMN5 VSS 1.5f

* GAIN0 to GAIN2: buf_1, GAIN3: clkinv_1, wire 1.5 fF
xgain0 gain0_n VSS VSS VDD VDD GAIN0 sky130_fd_sc_hd__inv_1
cgain0 GAIN0 VSS 1.5f
xgain1 gain1_n VSS VSS VDD VDD GAIN1 sky130_fd_sc_hd__inv_1
cgain1 GAIN1 VSS 1.5f
xgain2 gain2_n VSS VSS VDD VDD GAIN2 sky130_fd_sc_hd__inv_1
cgain2 GAIN2 VSS 1.5f
xgain3 gain3_n VSS VSS VDD VDD GAIN3 sky130_fd_sc_hd__clkinv_1
cgain3 GAIN3 VSS 1.5f

* BIAS_EN: a21oi_1, the eight DACN gates, HALFN's and TRIMN5's gates, the search term's nor2b_1 and RST_FG's
* a21oi_1 27.1 fF, wire 13.5 fF
xbias_en bias_en_n VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__inv_1
cbias_en BIAS_EN VSS 40.6f
* LATCH_CLK: nand4_1, wire 1.5 fF
xlatch_clk latch_clk_n VSS VSS VDD VDD LATCH_CLK sky130_fd_sc_hd__inv_1
clatch_clk LATCH_CLK VSS 1.5f

* D7 to D0 and EOC: the Q stage of dfrtp_1, a mux2_1 input of 1.6 fF or a gate input of 2.4 fF, wire 2.5 fF
xd7 d7_n VSS VSS VDD VDD D7 sky130_fd_sc_hd__inv_1
cd7 D7 VSS 4.1f
xd6 d6_n VSS VSS VDD VDD D6 sky130_fd_sc_hd__inv_1
cd6 D6 VSS 4.1f
xd5 d5_n VSS VSS VDD VDD D5 sky130_fd_sc_hd__inv_1
cd5 D5 VSS 4.1f
xd4 d4_n VSS VSS VDD VDD D4 sky130_fd_sc_hd__inv_1
cd4 D4 VSS 4.1f
xd3 d3_n VSS VSS VDD VDD D3 sky130_fd_sc_hd__inv_1
cd3 D3 VSS 4.1f
xd2 d2_n VSS VSS VDD VDD D2 sky130_fd_sc_hd__inv_1
cd2 D2 VSS 4.1f
xd1 d1_n VSS VSS VDD VDD D1 sky130_fd_sc_hd__inv_1
cd1 D1 VSS 4.1f
xd0 d0_n VSS VSS VDD VDD D0 sky130_fd_sc_hd__inv_1
cd0 D0 VSS 4.9f
xeoc eoc_n VSS VSS VDD VDD EOC sky130_fd_sc_hd__inv_1
ceoc EOC VSS 4.9f

.ends lux_sar_cosim

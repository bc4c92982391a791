* analog blocks of lux_adc as the top wires them, with the bench's supplies, reference and bias current

* supplies, reference and bias current
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iibias vdd ibias 100n
ribias vdd ibias 1g
cibias ibias 0 1p

* preamp supply ammeter
* The preamp draws only its tail current, so this reads the tail for the current add-up check.
vpreamp vdd preamp_vdd 0

* blocks, wired as in lux_adc
xcore pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 rst_fg vr da dd tail 0 lux_fgcore
xpreamp da dd tail vbn vbp preamp_vdd 0 lux_preamp
xbias ibias vbn vbp vr vdd 0 lux_bias
xlatch dd da clk cmp cmpb vdd 0 lux_latch
xplate sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 in pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7
+ vref vdd 0 lux_plate

* wire loads as in lux_adc, and six gate inputs of the SAR on CMP
cwire_pin pin 0 30f
cwire_ph ph 0 15f
cwire_pb0 pb0 0 15f
cwire_pb1 pb1 0 15f
cwire_pb2 pb2 0 15f
cwire_pb3 pb3 0 15f
cwire_pb4 pb4 0 20f
cwire_pb5 pb5 0 20f
cwire_pb6 pb6 0 25f
cwire_pb7 pb7 0 30f
cwire_rst_fg rst_fg 0 20f
cwire_vr vr 0 20f
cwire_da da 0 10f
cwire_dd dd 0 10f
cwire_tail tail 0 5f
cwire_vbn vbn 0 10f
cwire_vbp vbp 0 10f
cwire_cmp cmp 0 10f
cwire_sample sample 0 10f
cwire_halfn halfn 0 10f
cwire_dacn0 dacn0 0 10f
cwire_dacn1 dacn1 0 10f
cwire_dacn2 dacn2 0 10f
cwire_dacn3 dacn3 0 10f
cwire_dacn4 dacn4 0 10f
cwire_dacn5 dacn5 0 10f
cwire_dacn6 dacn6 0 10f
cwire_dacn7 dacn7 0 10f
cgates_cmp cmp 0 12f

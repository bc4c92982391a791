* lux_frontend with the bench's supplies, reference and bias current, and the SAR's gates on CMP
.include $ROOT/spice/lux_frontend.spice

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

xfront vdd preamp_vdd 0 vref ibias vdd in clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+ dacn7 cmp lux_frontend

* six gate inputs of the SAR on CMP
cgates_cmp cmp 0 12f

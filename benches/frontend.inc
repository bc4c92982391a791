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
+ dacn7 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 cmp lux_frontend

* trims at code 0, as the logic leaves them with its trim inputs low
* Every offset trim plate stays on VSS, PG3 follows PIN, and the other gain plates stay on VSS.
vtrimn trimn_source 0 {vdd}
rtrimn0 trimn_source trimn0 1k
rtrimn1 trimn_source trimn1 1k
rtrimn2 trimn_source trimn2 1k
rtrimn3 trimn_source trimn3 1k
rtrimn4 trimn_source trimn4 1k
rtrimn5 trimn_source trimn5 1k
vgain gain_source 0 0
rgain0 gain_source gain0 1k
rgain1 gain_source gain1 1k
rgain2 gain_source gain2 1k
vgain3 gain3_source 0 {vdd}
rgain3 gain3_source gain3 1k

* six gate inputs of the SAR on CMP
cgates_cmp cmp 0 13.5f

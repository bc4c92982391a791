* no lux_fgcore
.subckt lux_plate IN PIN VSS
cpar PIN VSS 1f
.ends lux_plate

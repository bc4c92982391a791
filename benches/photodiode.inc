* photodiode stack, three diodes in open-circuit mode, each lit by the photocurrent that LIGHT's voltage gives
* IS is set at -40 C so that the three give 1.1 V at 10 uA there.
.model photodiode d(is=1.186e-13 n=1 eg=1.11 xti=3 cjo=10p tnom=-40)

.subckt photodiode_stack OUT LIGHT VSS
bphoto1 n1 OUT i = v(LIGHT)
dstack1 OUT n1 photodiode
bphoto2 n2 n1 i = v(LIGHT)
dstack2 n1 n2 photodiode
bphoto3 VSS n2 i = v(LIGHT)
dstack3 n2 VSS photodiode
.ends photodiode_stack

* ZERO and both trim codes held low: the input plate samples IN, every offset trim plate stays on VSS and
* C_IN keeps its 256 units
vzero zero 0 0
vtrim_os0 trim_os0 0 0
vtrim_os1 trim_os1 0 0
vtrim_os2 trim_os2 0 0
vtrim_os3 trim_os3 0 0
vtrim_os4 trim_os4 0 0
vtrim_os5 trim_os5 0 0
vtrim_g0 trim_g0 0 0
vtrim_g1 trim_g1 0 0
vtrim_g2 trim_g2 0 0
vtrim_g3 trim_g3 0 0

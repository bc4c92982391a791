droop: floating gates held after the MSB trial for 1 ms, input at both ends of the range
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/benches/hold.inc
.end

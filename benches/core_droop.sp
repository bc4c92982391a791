core_droop: the drawn core's floating gates held after the MSB trial for 1 ms, input at both ends of the range
.include $ROOT/spice/lux_frontend.spice

* blocks around the core
* This configuration lists the core alone, so the blocks that drive and load it come from their schematics.
.include $ROOT/spice/lux_plate.spice
.include $ROOT/spice/lux_bias.spice
.include $ROOT/spice/lux_preamp.spice
.include $ROOT/spice/lux_latch.spice

.include $ROOT/benches/hold.inc
.end

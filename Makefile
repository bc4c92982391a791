# lux_adc build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lux_adc.toml
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all core sar cosim layout picture update test check convert steps cosim_check mismatch offset_samples cross power ramp datasheet trim_record trim_samples clean

all: core sar cosim

# Generated netlists are built under build/ and committed under spice/.
# The sign-off compares the two, so run 'make update' after changing a generator or the RTL.
core:
	mkdir -p build/core
	$(PYTHON) scripts/gen_fgcore.py build/core/lux_fgcore.spice

sar:
	mkdir -p build/sar
	TMPDIR=/tmp yosys -q -s scripts/synth_sar.ys
	$(PYTHON) scripts/sar_netlist.py build/sar/lux_sar.v $(CELL_SPICE) build/sar/lux_sar.spice

# lux_sar's gate netlist compiled for the co-simulated benches, against the kit's functional cell models
# with a unit delay in each cell, so that no flip-flop samples a neighbour's new output on its own edge
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cosim: sar
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s lux_sar_cosim -o build/sar/lux_sar_cosim.vvp \
	  rtl/lux_sar_cosim.sv $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v build/sar/lux_sar.v

# the drawn core: one Magic Tcl script writes build/gds/lux_fgcore.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lux_fgcore.tcl </dev/null

# the datasheet's picture of the drawn core, committed
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/lux_fgcore.gds doc/lux_fgcore_layout.png

update: all
	cp build/core/lux_fgcore.spice spice/lux_fgcore.spice
	cp build/sar/lux_sar.spice spice/lux_sar.spice

# script tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	mkdir -p build/sar
	iverilog -g2012 -o build/sar/sar_tb.vvp rtl/lux_sar.sv tests/sar_tb.sv
	vvp -n build/sar/sar_tb.vvp

check: all layout test
	status=0; \
	for config in signoff/lux_fgcore.toml $(CONFIG); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

# the eight bench voltages at the typical corner, two a run
convert: all layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at part=1,2,3,4

# the conversion bench's step control against the tight setting, codes, EOC and run time of each run
STEP_CORNERS := tt,ss_cold,ff_hot
steps: all layout
	mkdir -p build/steps
	for setting in 0 1; do \
	  $(SIGNOFF) sim studies/lux_adc_steps.toml conversion --corner $(STEP_CORNERS) --at part=1,2,3,4 \
	    --at tight_steps=$$setting -j 8 --out build/steps/tight_$$setting >build/steps/tight_$$setting.txt 2>&1; \
	  status=$$?; cat build/steps/tight_$$setting.txt; [ $$status -eq 0 ] || exit $$status; \
	  for run in build/steps/tight_$$setting/spec/conversion/*/; do \
	    echo "$$run: $$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %Y $$run/run.sp) )) s"; \
	  done | tee -a build/steps/tight_$$setting.txt; \
	done

# the conversion bench's parts at the three corners with lux_sar co-simulated (conversion) and on transistors
# (power), outside CI; doc/cosim_check.txt keeps a record of it
COSIM_CORNERS := tt,ss_cold,ff_hot
cosim_check: all layout
	mkdir -p build/cosim_check
	status=0; \
	for bench in conversion power; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(COSIM_CORNERS) --at part=1,2,3,4 -j 8 \
	    --out build/cosim_check/$$bench >build/cosim_check/$$bench.txt 2>&1 || status=1; \
	  cat build/cosim_check/$$bench.txt; \
	done; \
	$(PYTHON) scripts/cosim_check.py build/cosim_check/conversion build/cosim_check/power \
	  >build/cosim_check/record.txt || status=1; \
	cat build/cosim_check/record.txt; exit $$status

# mismatch of the whole converter, outside CI: four conversion parts over 10 fixed-seed samples at tt
mismatch: all layout
	mkdir -p build/mismatch
	$(SIGNOFF) sim studies/lux_adc_mismatch.toml conversion --corner tt --samples 10 --at part=1,2,3,4 \
	  -j 5 --out build/mismatch/runs >build/mismatch/conversion.txt 2>&1; \
	status=$$?; cat build/mismatch/conversion.txt; exit $$status

# offset over 100 fixed-seed samples at tt, outside CI, and the error budget's offset term from it
# The included configuration's low-supply gain row takes 100 samples at 1.62 V as well, so the run makes 201
# simulations (27 minutes on 2 cores).
offset_samples: all layout
	mkdir -p build/offset
	$(SIGNOFF) sim studies/lux_adc_offset_samples.toml offset --corner tt --samples 100 -j 2 \
	  --out build/offset/runs >build/offset/offset.txt 2>&1; \
	status=$$?; cat build/offset/offset.txt; exit $$status
	$(PYTHON) scripts/offset_budget.py build/offset/runs --samples 100 >build/offset/budget.txt; \
	status=$$?; cat build/offset/budget.txt; exit $$status

# cross corners, outside CI: each block's shortest bench and one conversion at the crossings of the ranges
# Every run goes on after a miss, so that the record is whole, and the target fails at the end.
# The droop row sweeps the supply itself, so its runs name each corner's supply.
CROSS_CONFIG := cross/lux_adc_cross.toml
CROSS_CORNERS := slow_cold_nominal_rc fast_hot_low_supply slow_cold_low_rc fast_hot_high_rc
CROSS_BENCHES := bias latch plate offset noise
cross:
	mkdir -p build/cross
	status=0; \
	for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $$(echo $(CROSS_CORNERS) | tr ' ' ,) -j 2 \
	    --out build/cross/$$bench >build/cross/$$bench.txt 2>&1 || status=1; \
	  cat build/cross/$$bench.txt; \
	done; \
	$(SIGNOFF) sim $(CROSS_CONFIG) droop --corner slow_cold_nominal_rc,fast_hot_low_supply,slow_cold_low_rc \
	  --at vdd=1.62 -j 2 --out build/cross/droop_low_supply >build/cross/droop_low_supply.txt 2>&1 || status=1; \
	cat build/cross/droop_low_supply.txt; \
	$(SIGNOFF) sim $(CROSS_CONFIG) droop --corner fast_hot_high_rc --at vdd=1.98 -j 2 \
	  --out build/cross/droop_high_supply >build/cross/droop_high_supply.txt 2>&1 || status=1; \
	cat build/cross/droop_high_supply.txt; \
	for corner in $(CROSS_CORNERS); do \
	  $(SIGNOFF) sim $(CROSS_CONFIG) conversion --corner $$corner --at part=1 -j 1 \
	    --out build/cross/conversion_$$corner >build/cross/conversion_$$corner.txt 2>&1 || status=1; \
	  cat build/cross/conversion_$$corner.txt; \
	done; \
	exit $$status

# power by block at tt, outside CI: each supply's average over the second conversion of 0.690 then 0.530 V
power: all layout
	mkdir -p build/power
	$(SIGNOFF) sim studies/lux_adc_power.toml power_blocks --corner tt --out build/power/runs >build/power/power.txt 2>&1; \
	status=$$?; cat build/power/power.txt; exit $$status

# the model's ramp at tt on the extracted core without mismatch, for the datasheet's transfer curve
ramp: all layout
	mkdir -p build/model
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 --out build/model/runs >build/model/linearity.txt 2>&1; \
	status=$$?; cat build/model/linearity.txt; exit $$status
	cp build/model/runs/spec/linearity/tt/ramp.csv build/model/ramp_tt.csv

# the trim codes that the trim bench finds at tt without mismatch, which the other corners take; the run fails
# while the committed record differs, and its codes are then copied into benches/trim_tt.txt
trim_record: all layout
	mkdir -p build/trim
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt --out build/trim/record >build/trim/record.txt 2>&1
	cat build/trim/record.txt
	cp build/trim/record/spec/trim/tt/trim_codes.txt benches/trim_tt.txt

# the trim over 10 fixed-seed mismatch samples at tt, outside CI, with the residuals before and after it
trim_samples: all layout
	mkdir -p build/trim
	$(SIGNOFF) sim studies/lux_adc_trim_samples.toml trim --corner tt --samples 10 -j 4 \
	  --out build/trim/samples >build/trim/samples.txt 2>&1; \
	status=$$?; cat build/trim/samples.txt; exit $$status

# the datasheet's curves, from the last sign-off run of lux_adc (make check) and the recorded runs
datasheet: ramp
	$(PYTHON) scripts/datasheet_plots.py --values build/signoff/lux_adc/spec/values.csv --ramp build/model/ramp_tt.csv \
	  --offset-runs build/signoff/lux_adc --power doc/power_tt.txt --single doc/single_tt.txt

clean:
	rm -rf build

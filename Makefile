# wurmep build and runs

PYTHON ?= python3
BUILD := build
RTL := rtl/wurmep_ctrl_cosim.sv rtl/wurmep_ctrl.sv
CONFIG := signoff/wurmep.toml

.PHONY: all rtl test check signoff typical whole figures driver counter offset crossed speed accuracy clean

all: rtl

rtl: $(BUILD)/rtl/wurmep_ctrl_cosim.so

# the d_cosim library, made by ngspice's Verilator script in its own folder; it names
# its output from the first argument, which is empty for a full path, so it is renamed
$(BUILD)/rtl/wurmep_ctrl_cosim.so: $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen -- $(addprefix $(CURDIR)/,$(RTL)) -Wno-fatal -Wno-lint --top-module wurmep_ctrl_cosim > vlnggen.log 2>&1
	test -f $(BUILD)/rtl/.so || { cat $(BUILD)/rtl/vlnggen.log; exit 1; }
	mv $(BUILD)/rtl/.so $@

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

# a newcomer's first run: regulation at 0.45 V and the typical corner
typical: rtl
	signoff sim $(CONFIG) regulation --corner typ --samples 0 --at vset=0.45

# the whole circuit with the tile pipeline at the typical corner, both activities
whole: rtl
	signoff sim $(CONFIG) whole --corner typ

figures: rtl
	signoff sim $(CONFIG) regulation --corner typ --samples 0 --at vset=0.40,0.45,0.50
	for bench in load_step startup overhead level_shift; do \
	  signoff sim $(CONFIG) $$bench --corner typ --samples 0 || exit 1; \
	done

# benches that no row names, so CI does not run them
driver:
	signoff sim $(CONFIG) driver_timing --corner slow_cold,fast_hot

counter:
	signoff sim $(CONFIG) counter --corner typ,slow_cold,fast_hot

# the sense path's trip point against the setpoint, with 16 mismatch samples a corner
offset:
	signoff sim $(CONFIG) comparator_offset --corner typ,slow_cold,fast_hot --samples 16

# Each block's shortest bench once at the crossed corners of sweeps/crossed.toml, one run at a
# time, each in its own folder under build/signoff/crossed. The level_shift and counter benches
# pick their run length by Vin alone, so each corner gives them the replica's period at 0.40 V
# and at 0.45 V (CORNER:PERIOD_040:PERIOD_045), from level_shift at that corner. A run that
# fails or misses is reported and the rest still run.
CROSSED := sweeps/crossed.toml
CROSSED_CORNERS := ss_cold_high:2.73u:633n ss_hot_low:300n:101n ff_cold_high:68n:27.2n \
  ff_hot_low:22n:11.7n ss_cold_low_rc_fast:2.9u:679n ff_hot_high_rc_slow:20.6n:11.0n \
  sf_cold_high:560n:141n

crossed: rtl
	@status=0; \
	run() { bench=$$1; shift; signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(BUILD)/signoff/crossed/$$bench.$$corner "$$@" || status=1; }; \
	for entry in $(CROSSED_CORNERS); do \
	  corner=$${entry%%:*}; periods=$${entry#*:}; slow=$${periods%%:*}; fast=$${periods#*:}; \
	  run level_shift --at vtile=0.40 --at ring_period=$$slow; \
	  run counter --at ring_period=$$fast; \
	  run driver_timing; \
	  run power_stage; \
	  run overhead --at vset=0.45; \
	done; \
	exit $$status

# Cost of a 1 us slice of the whole bench with the first cut's and the current integration
# settings, and the power stage's figures against tight settings. CORNERS=typ runs one corner.
speed: rtl
	$(PYTHON) tools/slice_runs.py speed $(CORNERS)

accuracy:
	$(PYTHON) tools/slice_runs.py accuracy $(CORNERS)

clean:
	rm -rf $(BUILD)

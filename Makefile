# wurmep build and runs

PYTHON ?= python3
BUILD := build
RTL := rtl/wurmep_ctrl_cosim.sv rtl/wurmep_ctrl.sv

.PHONY: all rtl test check signoff typical figures long-config speed accuracy probe-model clean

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
	signoff run signoff/wurmep.toml

check: test signoff

# the long runs, with the run limits raised in a copy of the configuration
long-config:
	$(PYTHON) tools/long_config.py

typical: rtl long-config
	signoff sim $(BUILD)/long.toml whole --corner typ

figures: rtl long-config
	signoff sim $(BUILD)/long.toml regulation --corner typ --samples 0 --at vset=0.40,0.45,0.50
	for bench in load_step startup overhead level_shift counter; do \
	  signoff sim $(BUILD)/long.toml $$bench --corner typ --samples 0 || exit 1; \
	done

# Cost of a 1 us slice of the whole bench with the first cut's and the current integration
# settings, and the power stage's figures against tight settings. CORNERS=typ runs one corner.
speed: rtl
	$(PYTHON) tools/slice_runs.py speed $(CORNERS)

accuracy:
	$(PYTHON) tools/slice_runs.py accuracy $(CORNERS)

# A copy of the kit's PSP103 that prints each Newton iterate beyond 3 V, for
# tools/stall_probe.py (failure note on the solver stall). Never used by the benches.
probe-model: $(BUILD)/probe/psp103.osdi

$(BUILD)/probe/psp103.osdi: tools/probe_model.sh
	sh tools/probe_model.sh $(BUILD)/probe

clean:
	rm -rf $(BUILD)

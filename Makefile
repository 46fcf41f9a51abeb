# wurmep build and runs

PYTHON ?= python3
BUILD := build
RTL := rtl/wurmep_ctrl_cosim.sv rtl/wurmep_ctrl.sv

.PHONY: all rtl test check signoff typical sweeps clean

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

typical: rtl
	signoff sim signoff/wurmep.toml whole --corner typ

clean:
	rm -rf $(BUILD)

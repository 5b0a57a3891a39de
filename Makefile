# ----------------------------------------------------------------------------
# Makefile - build, benches and tests of the Hinro amplifier
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build
RECORDS_OUT ?= $(BUILD)/records
BENCHES := logic func gain settle dcgain pm_diff pm_cmfb idd startup

.PHONY: all rtl logic gmid records test check bench signoff clean

all: rtl

# ---- Gain controller --------------------------------------------------------

rtl: $(BUILD)/rtl/hinro_ctrl.spice

$(BUILD)/rtl/hinro_ctrl.json: rtl/hinro_ctrl.sv rtl/synth.tcl
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

$(BUILD)/rtl/hinro_ctrl.spice: $(BUILD)/rtl/hinro_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< $@

logic:
	$(PYTHON) benches/logic.py

# ---- Device sweep -----------------------------------------------------------

gmid:
	$(PYTHON) tools/gmid.py

# ---- Recorded runs outside CI -----------------------------------------------

records: rtl
	$(PYTHON) tools/records.py --out $(RECORDS_OUT)

# ---- Checks -----------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

bench: rtl
	for name in $(BENCHES); do signoff sim signoff/hinro.toml $$name --corner tt_025C_1v80 --samples 0 || exit 1; done

signoff: rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Makefile - build, benches and tests of the Hinro amplifier
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build
RECORDS_OUT ?= $(BUILD)/records
DRAWN   := hinro_core hinro_samp hinro_clkgen
BENCHES := logic func gain settle dcgain pm_diff pm_cmfb idd startup model

.PHONY: all rtl layout $(foreach cell,$(DRAWN),layout-$(cell)) layout-plot logic flow gmid records plots test check bench signoff clean

all: rtl layout

# ---- Gain controller --------------------------------------------------------

rtl: $(BUILD)/rtl/hinro_ctrl.spice

$(BUILD)/rtl/hinro_ctrl.json: rtl/hinro_ctrl.sv rtl/synth.tcl
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

$(BUILD)/rtl/hinro_ctrl.spice: $(BUILD)/rtl/hinro_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< $@

logic:
	$(PYTHON) benches/logic.py

flow:
	flow/run.sh

# ---- Layout -----------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
LAYOUT   := $(BUILD)/layout
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell)/$(cell).gds)

# Magic writes every generated device cell beside the top cell, so each cell
# is drawn in a folder of its own; a script that stops early leaves no GDS.
define draw
layout-$(1): $(LAYOUT)/$(1)/$(1).gds

$(LAYOUT)/$(1)/$(1).gds: layout/$(1).tcl layout/geometry.tcl
	rm -rf $(LAYOUT)/$(1)
	mkdir -p $(LAYOUT)/$(1)
	cd $(LAYOUT)/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl </dev/null
	test -s $(LAYOUT)/$(1)/$(1).mag && test -s $$@

doc/plots/$(1)_layout.png: $(LAYOUT)/$(1)/$(1).gds tools/layout_plot.py
	klayout -zz -rd gds=$$< -rd png=$$@ -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -r tools/layout_plot.py
endef
$(foreach cell,$(DRAWN),$(eval $(call draw,$(cell))))

layout-plot: $(foreach cell,$(DRAWN),doc/plots/$(cell)_layout.png)

# ---- Device sweep -----------------------------------------------------------

gmid:
	$(PYTHON) tools/gmid.py

# ---- Datasheet curves -------------------------------------------------------

# Reads the typical-corner runs that `make signoff` leaves in build/signoff.
plots:
	$(PYTHON) tools/plots.py

# ---- Recorded runs outside CI -----------------------------------------------

records: rtl layout
	$(PYTHON) tools/records.py --out $(RECORDS_OUT)

# ---- Checks -----------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

bench: rtl
	for name in $(BENCHES); do signoff sim signoff/hinro.toml $$name --corner tt_025C_1v80 --samples 0 || exit 1; done

# The configurations run side by side, because the small ones fit into the
# cores that the amplifier's fault runs leave idle. Each log is printed whole
# once all have finished, and any failure fails the target.
SIGNOFF_LOGS := $(BUILD)/signoff-logs

signoff: rtl
	rm -rf $(SIGNOFF_LOGS)
	mkdir -p $(SIGNOFF_LOGS)
	@runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1 & \
	  runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  name=$${run#*:}; \
	  if wait $${run%%:*}; then verdict=0; else verdict=$$?; status=1; fi; \
	  echo "==== signoff run signoff/$$name.toml (exit $$verdict) ===="; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)

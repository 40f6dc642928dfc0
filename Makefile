# ==============================================================================
# Makefile   Build, simulate and test the Addleak sensor
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/addleak.toml
PYTHON   ?= python3

CORNER ?= typical
RANGE  ?= H
TEMP   ?= 125

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
DRAWN    := addleak_sense_diode addleak_reset_switch addleak_dac addleak_comparator
LVS_NETLISTS := $(DRAWN:%=build/lvs/%.spice)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout pictures logic-build sim psr mc duty code-window crossings core model transfer power logic flow plots test clean

all: netlists layout logic-build

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

# Drawn cells are compared against a netlist without the wire loads, which
# the extraction replaces
build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o build/lvs $< >build/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout: $(LVS_NETLISTS) build/layout/magic.log

build/layout/magic.log: layout/addleak_core.tcl
	@mkdir -p build/layout
	@rm -f build/layout/*.gds
	$(MAGIC) layout/addleak_core.tcl >$@.tmp 2>&1 || { tail -20 $@.tmp; exit 1; }
	@if grep -q -e '^magic drc:' -e '^magic core:' -e '^Error' $@.tmp; then \
	  grep -A3 -e '^magic drc:' -e '^magic core:' -e '^Error' $@.tmp; exit 1; fi
	@for cell in $(if $(CORE_CELLS),$(CORE_CELLS:%=addleak_%),$(DRAWN)); do \
	  test -s build/layout/$$cell.gds || { echo "magic wrote no $$cell.gds"; exit 1; }; done
	@mv $@.tmp $@

# pictures of the drawn cells, committed under doc
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py $(DRAWN)

-include rtl/rules.mk

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
SEED ?= 1
SIGNOFF_SIM = signoff sim $(CONFIG)

# The settings are checked before anything is built or run. One case runs,
# with no mismatch samples, and the rows are not printed, because they would
# judge this one point against limits set at other temperatures and ranges.
sim:
	@args=$$($(PYTHON) scripts/sim_args.py '$(CORNER)' '$(TEMP)' '$(RANGE)') || exit 2; \
	$(MAKE) -s all || exit 1; \
	mkdir -p build/sim; \
	$(SIGNOFF_SIM) loop $$args --samples 0 --out build/sim/loop >build/sim/loop.log 2>&1; \
	$(PYTHON) scripts/sim_report.py build/sim/loop || { tail -5 build/sim/loop.log; exit 1; }

psr: all
	$(SIGNOFF_SIM) psrr --corner typical --out build/sim/psrr
	$(SIGNOFF_SIM) supply --corner typical --at temp=85 --at range=0 --out build/sim/supply_l
	$(SIGNOFF_SIM) supply --corner typical --at temp=125 --at range=1 --out build/sim/supply_h

# each sample's node-referred threshold is listed beside its error
mc: all
	$(SIGNOFF_SIM) loop --corner typical --at temp=85 --at range=0 --samples 16 --seed $(SEED) -j 4 --out build/sim/mc_l
	$(SIGNOFF_SIM) loop --corner typical --at temp=125 --at range=1 --samples 16 --seed $(SEED) -j 4 --out build/sim/mc_h
	@for run in build/sim/mc_l build/sim/mc_h; do \
	  echo "$$run: sample, threshold_mv, error_pct"; \
	  for log in $$run/spec/loop/*_sample_*/post.log; do \
	    sample=$${log%/post.log}; sample=$${sample##*_sample_}; \
	    printf '  %3s %10s %10s\n' $$sample \
	      $$(sed -n 's/^threshold_mv = //p' $$log) $$(sed -n 's/^error_pct = //p' $$log); \
	  done | sort -n; \
	done

# packet at 49, 50 and 51 percent clock duty, both ranges, outside CI
duty: netlists
	$(SIGNOFF_SIM) duty --corner typical --at temp=85 --at range=0 --samples 0 --out build/sim/duty_l
	$(SIGNOFF_SIM) duty --corner typical --at temp=125 --at range=1 --samples 0 --out build/sim/duty_h

# CODE of one whole range H window at fast, 125 C, 1.62 V and 1.98 V, outside
# CI; two ngspice runs of about 40 minutes
code-window: all
	$(SIGNOFF_SIM) code_window --corner fast --at temp=125 --at range=1 --at vdd=1.62,1.98 \
	  --samples 0 -j 2 --out build/sim/code_window | grep -v '^row '

# each block bench at the crossings of the corners, and the loop and dac on
# the crossed passive sections, outside CI; four runs at a time, about 25 minutes
crossings: all
	$(PYTHON) scripts/crossings.py

# Magic layout of the drawn core, signoff's DRC, LVS and extraction on each
# drawn leaf, then the loop on the extracted core in both ranges at typical
core: all
	@mkdir -p build/core
	@status=0; for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml -j 2 >build/core/$$cell.log 2>&1; \
	  echo "$$cell: $$(tail -1 build/core/$$cell.log)"; \
	  tail -1 build/core/$$cell.log | grep -q '^SIGNOFF PASS' || status=1; \
	done; exit $$status
	signoff extract $(CONFIG) $(DRAWN)
	$(SIGNOFF_SIM) loop --corner typical --at temp=85 --at range=0 --samples 0 --out build/core/loop_l | grep -v '^row '
	$(SIGNOFF_SIM) loop --corner typical --at temp=125 --at range=1 --samples 0 --out build/core/loop_h | grep -v '^row '

# the block benches at one corner, the model fitted from them and its count
# against the transistor loop's, at the model row's temperature for RANGE
model:
	@args=$$($(PYTHON) scripts/sim_args.py --model '$(CORNER)' '$(RANGE)') || exit 2; \
	$(MAKE) -s all || exit 1; \
	mkdir -p build/model; \
	$(SIGNOFF_SIM) model $$args --samples 0 --out build/model/count_$(RANGE) >build/model/count_$(RANGE).log 2>&1; \
	$(PYTHON) scripts/sim_report.py --model build/model/count_$(RANGE) || { tail -5 build/model/count_$(RANGE).log; exit 1; }

# each block's draw at typical, range H, 125 C, on the dac bench's pattern,
# outside CI
power: all
	$(SIGNOFF_SIM) power --corner typical --at temp=125 --at range=1 --samples 0 --out build/sim/power | grep -v '^row '

# the model's code against temperature in both ranges at every corner, with
# the decimator's own windows, and its linearity, outside CI; about 10 minutes
transfer: all
	@mkdir -p build/model
	@for corner in typical slow fast; do \
	  $(SIGNOFF_SIM) transfer --corner $$corner --samples 0 --out build/model/transfer_$$corner \
	    >build/model/transfer_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/transfer_table.py build/model/transfer_*/spec/transfer/*/transfer.csv

# ORFS run of addleak_digital, then its timing at the slow and fast corners
flow:
	@flow/run.sh

logic: reset-test logic-bench flow

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
PLOTS_RUN ?= build/signoff/addleak
PLOTS_OUT ?= doc/plots

# code_transfer reads build/model/transfer.csv from make transfer, outside CI
PLOTS     ?= node_dout_L node_dout_H estimate_error psrr

plots:
	$(PYTHON) scripts/plots.py --run $(PLOTS_RUN) --out $(PLOTS_OUT) --only $(PLOTS)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests/unit

clean:
	rm -rf build

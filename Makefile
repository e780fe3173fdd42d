# Self-calibrating down-conversion mixer, IHP SG13G2

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := mixer_core lo_bias lo_dac input_swap comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/mixer.toml
PYTHON ?= python3

.PHONY: schematics all netlist typ corners mc core-extract cal-model cal-long flow datasheet test unit signoff clean

all: typ

# xschem leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -Eq '\bnet[0-9]+\b' $@ || { echo "$@ has an unlabelled net"; exit 1; }

# designing: the main benches at the typical corner, nominal devices
typ: netlist
	signoff sim $(CONFIG) conversion --corner typ --samples 0
	signoff sim $(CONFIG) calibration --corner typ --samples 0

corners: netlist
	for corner in typ slow_cold fast_hot; do \
	  signoff sim $(CONFIG) conversion --corner $$corner --samples 0 || exit 1; \
	done

mc: netlist
	for corner in typ slow_cold fast_hot; do \
	  signoff sim $(CONFIG) calibration --corner $$corner --samples 5 || exit 1; \
	done

core-extract:
	@echo "core-extract: mixer_core has no layout yet (see signoff/pending)"; exit 1

cal-model:
	$(PYTHON) -m model.sweep

cal-long: netlist
	bash benches/cal_long.sh

flow:
	bash benches/flow.sh

datasheet:
	$(PYTHON) doc/make_datasheet.py

# CI: the measurement tests, then sign-off on every configuration
unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

# comparator.sch and input_swap.sch are generated
schematics:
	$(PYTHON) scripts/schematic/make_cells.py xschem

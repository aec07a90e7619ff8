# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of atavist-quad
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/atavist_quad.toml
SIM     := build/signoff/atavist_quad.sim

.PHONY: setup tools typical test signoff check tables stress studies offset-coverage offset-drift clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) tools

tools:
	@for tool in ngspice $(SIGNOFF); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

# ------------------------------------------------------------------------------
# Main job at typical
# ------------------------------------------------------------------------------

typical: tools probes
	$(SIGNOFF) sim $(CONFIG) conv --corner typical
	$(PYTHON) -m atavist.plot $(SIM).conv/spec/conv/typical build/if_outputs_typical.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: tools probes
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== pending (signoff/pending)"; cat signoff/pending

check: test signoff

# ------------------------------------------------------------------------------
# Generated files and studies
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) tables/sweep.py

stress:
	$(PYTHON) -m atavist.stress

# 40 mismatch samples at 27 C and 2.5 V on each process; the bench fixes both
offset-coverage: tools probes
	@for corner in typical slow_cold fast_cold; do \
	  $(SIGNOFF) sim studies/offset.toml offset_coverage --corner $$corner --samples 40 || exit 1; \
	  $(PYTHON) -m atavist.offset_coverage --summary build/signoff/offset.sim.offset_coverage/spec/offset_coverage $$corner || exit 1; \
	  $(PYTHON) -m atavist.spreads offsets build/signoff/offset.sim.offset_coverage/spec/offset_coverage $$corner || exit 1; \
	done

# the same 40 samples a process: the codes found at 27 C and 2.5 V, then the
# untrimmed offset and the offset with the codes held at -20 C and 85 C
offset-drift: tools probes
	@for corner in typical slow_cold fast_cold; do \
	  $(SIGNOFF) sim studies/offset.toml offset_drift --corner $$corner --samples 40 || exit 1; \
	  $(PYTHON) -m atavist.offset_drift --summary build/signoff/offset.sim.offset_drift/spec/offset_drift $$corner || exit 1; \
	done

studies: tools probes
	@for config in studies/*.toml; do \
	  for bench in $$(awk -F'"' '/^\[/ { inside = ($$0 == "[[bench]]") } inside && /^name/ { print $$2 }' $$config); do \
	    $(SIGNOFF) sim $$config $$bench --corner typical || exit 1; \
	  done; \
	done

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

.PHONY: layout layout-png probes

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

DRAWN := aq_core aq_tia aq_offset_dac aq_buffer

layout: $(addprefix layout-,$(DRAWN))

# one drawn cell: its kit PCells, then its gdstk script
layout-%:
	mkdir -p build/gds
	$(KLAYOUT) -zz -rd cell=$* -r layout/pcells.py
	$(PYTHON) layout/$*.py

# Extraction renames the drawn cells' parallel devices, so the switch probes
# and the self-heating hints are written from the netlists that the benches
# simulate.
probes: layout
	@for cell in $(DRAWN); do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m atavist.parallel build/extracted/aq_offset_dac.spice build/merged/aq_offset_dac.spice
	$(PYTHON) -m atavist.core_devices build/extracted/aq_core.spice build/probes \
	  build/extracted/aq_tia.spice build/extracted/aq_buffer.spice

layout-png: $(addprefix layout-png-,$(DRAWN))

# a pattern prerequisite would make layout-png-X match layout-% first
layout-png-%:
	$(MAKE) layout-$*
	AQ_GDS=build/gds/$*.gds AQ_PNG=doc/$*_layout.png $(KLAYOUT) -zz -r layout/png.py

# ------------------------------------------------------------------------------
# Model, trim over mismatch, datasheet curves
# ------------------------------------------------------------------------------
# Each reads the run folders of `make signoff`, and spreads also those of
# `make offset-coverage`.

.PHONY: spreads evm datasheet-plots

RUNS      := build/signoff/atavist_quad/spec
DATASHEET := build/datasheet

spreads:
	$(PYTHON) -m atavist.spreads trim $(RUNS)/trim

evm:
	$(PYTHON) -m atavist.evm --model $(RUNS)/model/typical/model.json --spreads tables/spreads.json --out build/evm

datasheet-plots: tools probes
	@for corner in typical slow_cold slow_hot fast_cold fast_hot; do \
	  $(SIGNOFF) sim studies/datasheet.toml study_lo_power --corner $$corner --out $(DATASHEET)/lo_$$corner || exit 1; \
	done
	$(PYTHON) -m atavist.datasheet_plots $(RUNS) $(DATASHEET)/plots \
	  --lo $(addprefix $(DATASHEET)/lo_,typical slow_cold slow_hot fast_cold fast_hot) \
	  --evm build/evm/evm.csv
	$(PYTHON) -m atavist.plot $(RUNS)/conv/typical $(DATASHEET)/plots/if_outputs_typical.png

clean:
	rm -rf build

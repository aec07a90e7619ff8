# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of atavist-quad
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/atavist_quad.toml
SIM     := build/signoff/atavist_quad.sim

.PHONY: setup tools typical test signoff check tables stress studies clean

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

typical: tools
	$(SIGNOFF) sim $(CONFIG) conv --corner typical
	$(PYTHON) -m atavist.plot $(SIM).conv/spec/conv/typical doc/if_outputs_typical.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: tools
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

studies: tools
	@for config in studies/*.toml; do \
	  for bench in $$(sed -n 's/^name *= *"\(.*\)"/\1/p' $$config); do \
	    $(SIGNOFF) sim $$config $$bench --corner typical || exit 1; \
	  done; \
	done

clean:
	rm -rf build

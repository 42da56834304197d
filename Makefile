# Cerap build and verification

PYTHON ?= /usr/bin/python3
VENV := .venv
VENV_PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := clamp clamp_loop clamp_ramp ldo rect startup por reset_cases iq nofield top stress
CORNERS := tt ss_cold ff_hot
BENCH ?= top
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tables test check signoff pending sim plots crossings gds rules extracted clean

all: venv
	@echo "make: whole macro at tt, full field from zero to regulation"
	signoff sim signoff/cerap.toml top --corner tt

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(VENV_PY) design/gmid.py

test: venv
	$(VENV_PY) -m pytest -v tests

signoff: rules extracted
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "make: signoff/pending, every item not met yet"
	@cat signoff/pending

check: test signoff pending

sim: venv
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make: unknown bench '$(BENCH)'; benches are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make: unknown corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2;; esac
	signoff sim signoff/cerap.toml $(BENCH) --corner $(CORNER)

plots: gds
	$(VENV_PY) doc/plots.py
	$(VENV_PY) doc/layout_plot.py

crossings: venv
	$(VENV_PY) design/crossings.py -j 4

gds: venv
	$(VENV_PY) layout/clamp_core.py --out build/gds/clamp_core.gds

rules: gds
	$(VENV_PY) layout/rules.py build/gds/clamp_core.gds

# Reduce the extracted core for the whole-macro benches
# Magic's netlist has one device a shunt finger, which makes every full-field run too slow.
extracted: gds
	signoff extract signoff/clamp_core.toml
	$(VENV_PY) layout/macro_netlist.py build/extracted/clamp_core.spice build/gds/clamp_core.macro.spice

clean:
	rm -rf build

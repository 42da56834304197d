# Cerap build and verification

PYTHON ?= /usr/bin/python3
VENV := .venv
VENV_PY := $(VENV)/bin/python
BENCHES := clamp clamp_loop clamp_ramp ldo rect startup por reset_cases iq nofield top stress relations model
CORNERS := tt ss_cold ff_hot
BENCH ?= top
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tables test check signoff release pending sim plots crossings gds rules extracted clean model envelope datasheet relations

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

# The drawn core's sign-off (about 3 minutes) runs beside the macro's, in the cores that the
# macro's last long runs leave idle; its output follows the macro's. Either failing fails.
signoff: rules extracted model
	@echo "make: signoff run signoff/clamp_core.toml, beside the macro's"
	@signoff run signoff/clamp_core.toml > build/clamp_core.signoff.log 2>&1 & core=$$!; \
	echo "make: signoff run signoff/cerap.toml"; \
	signoff run signoff/cerap.toml; macro=$$?; \
	wait $$core; drawn=$$?; \
	echo "make: signoff run signoff/clamp_core.toml (exit $$drawn)"; \
	cat build/clamp_core.signoff.log; \
	test $$macro -eq 0 -a $$drawn -eq 0

# The release bars (nothing may be open), one configuration after the other, each verdict printed
release: rules extracted model
	@echo "make: signoff run signoff/clamp_core.toml --release"
	@signoff run signoff/clamp_core.toml --release --out build/release/clamp_core; core=$$?; \
	echo "make: signoff run signoff/cerap.toml --release"; \
	signoff run signoff/cerap.toml --release --out build/release/cerap; macro=$$?; \
	echo "make: release exits: clamp_core $$core, cerap $$macro"; \
	test $$macro -eq 0 -a $$core -eq 0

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

# Curves of doc/datasheet.md from the run folders of signoff run signoff/cerap.toml
datasheet: venv
	$(VENV_PY) doc/datasheet_plots.py build/signoff/cerap/spec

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

# Compile the Verilog-A macro for ngspice
model: build/model/cerap.osdi

build/model/cerap.osdi: model/cerap.va
	@mkdir -p build/model
	openvaf model/cerap.va -o $@

# Run the model through a 10 ms power-up, its clamp fitted by the model bench at tt
envelope: model venv
	signoff sim signoff/cerap.toml model --corner tt --samples 0
	$(VENV_PY) model/envelope.py --fit build/signoff/cerap.sim.model/spec/model/tt/clamp_fit.txt

# Fit the clamp relations to kit devices and check them on the extracted core, one corner at a time
relations: venv
	@mkdir -p build/relations
	@for corner in $(CORNERS); do \
	  echo "make: relations at $$corner"; \
	  signoff sim signoff/cerap.toml relations --corner $$corner --samples 0 > build/relations/$$corner.log 2>&1 \
	    || { cat build/relations/$$corner.log; exit 1; }; \
	  cp build/signoff/cerap.sim.relations/spec/relations/$$corner/command.log build/relations/$$corner.command.log; \
	  grep "fitted at" build/relations/$$corner.command.log; \
	  grep -o -E "(von|leak)_err_[a-z_]+=[-0-9.e+]+" build/relations/$$corner.log | tr '\n' ' '; echo; \
	done

clean:
	rm -rf build

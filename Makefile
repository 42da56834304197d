# Cerap build and verification

PYTHON ?= /usr/bin/python3
VENV := .venv
VENV_PY := $(VENV)/bin/python
CORNERS := tt ss_cold ff_hot
BENCH ?= top
CORNER ?= tt
SAMPLES ?= 0
AT ?=
JOBS ?= 2
MAIN_OUT := build/main

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tables test check signoff release pending sim plots crossings gds rules extracted clean model envelope datasheet relations

# Main job, bench top at tt and 27 C
# The bench's own progress lines are followed from its log, because signoff prints only at the end.
# The --at replaces the 0 C points of the cold rows, so signoff judges them on the 27 C run as
# well. Their 0 C figures come from make sim BENCH=top AT=temp=0 and from make check.
all: venv model extracted
	@echo "make: bench top at tt and 27 C, full field from zero to regulation, into $(MAIN_OUT)"
	@rm -rf $(MAIN_OUT); \
	signoff sim signoff/cerap.toml top --corner tt --samples 0 --at temp=27 -j $(JOBS) --out $(MAIN_OUT) & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && ! ls $(MAIN_OUT)/spec/top/*/command.log >/dev/null 2>&1; do sleep 1; done; \
	for log in $(MAIN_OUT)/spec/top/*/command.log; do \
	  if [ -f "$$log" ]; then tail -n +1 -F --pid=$$sim "$$log" 2>/dev/null | grep --line-buffered '^top:'; fi; \
	done; \
	wait $$sim; status=$$?; \
	case $$status in \
	  0) echo "make: verdict MET, every row of bench top holds at tt and 27 C (signoff sim exit 0, $(MAIN_OUT)/spec/table.md)";; \
	  1) echo "make: verdict NOT MET at tt and 27 C (signoff sim exit 1, $(MAIN_OUT)/spec/table.md)";; \
	  *) echo "make: no verdict, signoff sim stopped with exit $$status";; \
	esac; \
	exit $$status

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@echo "make: Python environment $(VENV) from requirements.txt"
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

# One bench at one corner and its own temperature, unless SAMPLES or AT ask for more
sim: venv model extracted
	@temp=$$($(PYTHON) -c 'import sys, tomllib; corners = tomllib.load(open("signoff/cerap.limits.toml", "rb"))["corner"]; print(*[c["temp"] for c in corners if c["name"] == sys.argv[1]])' $(CORNER)); \
	at="$(AT)"; \
	if [ -z "$$at" ] && [ -n "$$temp" ]; then at="temp=$$temp"; fi; \
	echo "make: bench $(BENCH) at $(CORNER), $${at:-no --at}, $(SAMPLES) mismatch samples, $(JOBS) cores"; \
	signoff sim signoff/cerap.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) $${at:+--at $$at} -j $(JOBS)

plots: gds
	$(VENV_PY) doc/plots.py
	$(VENV_PY) doc/layout_plot.py

# Curves of doc/datasheet.md from the run folders of signoff run signoff/cerap.toml
datasheet: venv
	$(VENV_PY) doc/datasheet_plots.py build/signoff/cerap/spec

crossings: venv
	$(VENV_PY) design/crossings.py -j 4

gds: venv
	@echo "make: drawing the clamp core"
	$(VENV_PY) layout/clamp_core.py --out build/gds/clamp_core.gds

rules: gds
	$(VENV_PY) layout/rules.py build/gds/clamp_core.gds

# Reduce the extracted core for the whole-macro benches
# Magic's netlist has one device a shunt finger, which makes every full-field run too slow.
extracted: gds
	@echo "make: extracting the clamp core and merging its shunt fingers for the macro benches"
	signoff extract signoff/clamp_core.toml
	$(VENV_PY) layout/macro_netlist.py build/extracted/clamp_core.spice build/gds/clamp_core.macro.spice

# Compile the Verilog-A macro for ngspice
model: build/model/cerap.osdi

build/model/cerap.osdi: model/cerap.va
	@echo "make: compiling the Verilog-A model"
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

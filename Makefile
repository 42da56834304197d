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
BLOCKS := clamp_core rect ldo por bias ctl limiter
MAIN_OUT := build/main

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tables test check signoff release pending sim plots crossings gds rules extracted clean model envelope datasheet relations characterise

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

# The drawn blocks' and the assembled macro's sign-offs (about 12 minutes of CPU) run one after
# the other beside the macro's, in the cores that its last long runs leave idle; their output
# follows the macro's. Any one failing fails.
DRAWN_CONFIGS := $(BLOCKS) cerap_macro

signoff: rules extracted model
	@echo "make: signoff run on $(DRAWN_CONFIGS:%=signoff/%.toml), beside the macro's"
	@( status=0; for config in $(DRAWN_CONFIGS); do \
	    signoff run signoff/$$config.toml -j 1 > build/$$config.signoff.log 2>&1 || status=1; \
	  done; exit $$status ) & drawn=$$!; \
	echo "make: signoff run signoff/cerap.toml"; \
	signoff run signoff/cerap.toml; macro=$$?; \
	wait $$drawn; blocks=$$?; \
	for config in $(DRAWN_CONFIGS); do \
	  echo "make: signoff run signoff/$$config.toml"; cat build/$$config.signoff.log; \
	done; \
	test $$macro -eq 0 -a $$blocks -eq 0

# The release bars (nothing may be open), one configuration after the other, each verdict printed
release: rules extracted model
	@status=0; for config in $(DRAWN_CONFIGS) cerap; do \
	  echo "make: signoff run signoff/$$config.toml --release"; \
	  signoff run signoff/$$config.toml --release --out build/release/$$config || status=1; \
	done; exit $$status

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
	$(VENV_PY) doc/layout_plot.py --macro --gds build/gds/cerap.gds --out doc/cerap_layout.png

# The datasheet's reset levels, input thresholds and test-mode figures, which no row holds, so
# signoff run leaves them out; every corner at its own temperature, into build/characterise
characterise: venv model extracted
	signoff sim signoff/cerap.toml reset_levels pin_levels test_mode --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/characterise

# Curves of doc/datasheet.md from the run folders of signoff run signoff/cerap.toml
datasheet: venv
	$(VENV_PY) doc/datasheet_plots.py build/signoff/cerap/spec

crossings: venv
	$(VENV_PY) design/crossings.py -j 4

# Draw every block, each from its own script, then the macro and its abstract
gds: venv $(BLOCKS:%=build/gds/%.gds) build/gds/cerap.gds

build/gds/%.gds: layout/%.py layout/clamp_core.py layout/subckt.py layout/ldo.py cells/%.spice | venv
	@echo "make: drawing $*"
	$(VENV_PY) layout/$*.py --out $@

build/gds/cerap.gds: layout/cerap.py layout/lvs_netlist.py cells/cerap.spice $(BLOCKS:%=build/gds/%.gds) | venv
	@echo "make: assembling the macro and its LEF abstract"
	$(VENV_PY) layout/cerap.py --out $@ --lef build/lef/cerap.lef

# The project's own LU.b and wide-metal measures on every block and the macro
rules: gds
	@for cell in $(BLOCKS) cerap; do $(VENV_PY) layout/rules.py build/gds/$$cell.gds || exit 1; done

# The macro's netlist for LVS: cells/cerap.spice with its strap loads taken out
build/lvs/cerap.spice: layout/lvs_netlist.py $(wildcard cells/*.spice) | venv
	$(VENV_PY) layout/lvs_netlist.py $@

# Reduce the extracted blocks and the macro for the whole-macro benches
# Magic's netlists have one device a finger, which makes every full-field run too slow.
extracted: gds build/lvs/cerap.spice
	@echo "make: extracting every block and the macro, and merging their fingers for the benches"
	@for cell in $(BLOCKS); do \
	  signoff extract signoff/$$cell.toml > build/extract.$$cell.log 2>&1 || { cat build/extract.$$cell.log; exit 1; }; \
	  $(VENV_PY) layout/macro_netlist.py build/extracted/$$cell.spice build/gds/$$cell.macro.spice || exit 1; \
	done
	@signoff extract signoff/cerap_macro.toml -D merged= > build/extract.cerap.log 2>&1 || { cat build/extract.cerap.log; exit 1; }
	$(VENV_PY) layout/macro_netlist.py build/extracted/cerap.spice build/gds/cerap.macro.spice --schematic build/lvs/cerap.spice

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

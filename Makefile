# metermodulator: build and check targets. `make test` is the project's acceptance check.
SHELL    := /bin/bash
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV     := build/venv
PY       := $(VENV)/bin/python

.PHONY: test unit solver-check demo plots plots-model flow flow-plot layout layout-plot sim-% clean

# The acceptance check: the tests of the project's own measurement code (tools/, tests/), then
# signoff, whole, on each configuration in signoff/. Only a last line SIGNOFF PASS is a sign-off;
# SIGNOFF OPEN means all that failed is on signoff/pending. The drawn cells' GDS is built first:
# the configurations simulate their extracted netlists. The models configuration (its
# conversion runs take the longest) starts first, in the background; the drawn cells'
# configurations run meanwhile, two jobs each; each configuration's output is printed whole, and
# any configuration that fails fails the target.
MAIN_CONFIG := signoff/metermodulator.toml
test: unit layout
	@mkdir -p build/test; rc=0; \
	signoff run $(MAIN_CONFIG) > build/test/main.log 2>&1 & main=$$!; \
	for c in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do echo "== signoff run $$c"; signoff run $$c -j 2 || rc=1; done; \
	wait $$main || rc=1; echo "== signoff run $(MAIN_CONFIG)"; cat build/test/main.log; exit $$rc

# The tests of the project's own measurement code (pytest).
unit: $(VENV)/.ok
	$(PY) -m pytest -q tests

# The solver check (design review, finding R13): conv_tt at the benches' settings, then again with
# the tolerance tightened to reltol 1e-4, steps of at most 2 ns and the time-step guide's
# breakpoints at 0.25 ns (four times as dense as the benches' 1 ns at 1.8 V), and the two decision
# records compared by
# tools/decisions.py (decisions against the sign of the adder's output outside +/-2 mV, and the
# first cycle where the runs decide differently). Prints both run times.
SOLVER := build/solver
solver-check: $(VENV)/.ok layout
	@rm -rf $(SOLVER) && mkdir -p $(SOLVER)
	for f in benches/*.inc; do sed 's|\.\./cells/|../../cells/|' $$f > $(SOLVER)/$$(basename $$f); done
	python3 tools/decision_steps.py 0.25 > $(SOLVER)/decision_steps.inc
	sed -e 's|^\.options klu$$|.options klu reltol=1e-4|' -e 's|^\.tran 10n 351u 0 20n uic$$|.tran 10n 351u 0 2n uic|' \
	    benches/conv_tt.sp > $(SOLVER)/conv_tt_fine.sp
	grep -q 'reltol=1e-4' $(SOLVER)/conv_tt_fine.sp && grep -q '351u 0 2n' $(SOLVER)/conv_tt_fine.sp
	printf 'include = "signoff/metermodulator.toml"\npatience = 3\n[[bench]]\nname = "conv_tt_fine"\ndeck = "$(SOLVER)/conv_tt_fine.sp"\n' > $(SOLVER)/fine.toml
	t0=$$(date +%s); signoff sim signoff/metermodulator.toml conv_tt --corner tt --out $(SOLVER)/default; \
	t1=$$(date +%s); signoff sim $(SOLVER)/fine.toml conv_tt_fine --corner tt --out $(SOLVER)/fine; \
	t2=$$(date +%s); echo "run time: benches' settings $$((t1 - t0)) s, fine settings $$((t2 - t1)) s"
	$(PY) tools/decisions.py $(SOLVER)/default/spec/conv_tt/tt/decisions.txt $(SOLVER)/fine/spec/conv_tt_fine/tt/decisions.txt

# The transistor modulator at tt on a default DC input (+0.3 FS): prints the bitstream mean and
# writes build/demo/demo.png with y1, y2 and the bitstream.
demo: $(VENV)/.ok
	signoff sim signoff/metermodulator.toml demo --corner tt --out build/demo/run
	$(PY) tools/plot_demo.py build/demo/run/spec/demo/tt/demo.txt build/demo/demo.png

# The datasheet's plots (doc/plots/*.png, committed): ota1's gain against output level at the five
# corners, drawn by tools/plot_gain.py from ota1_dc runs, the demo run, by tools/plot_demo.py, the
# model's curves (plots-model) and the decimator's routed block (flow-plot).
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
plots: demo plots-model flow-plot
	for c in $(CORNERS); do signoff sim signoff/metermodulator.toml ota1_dc --corner $$c --out build/plots/$$c; \
	  mkdir -p build/plots/gain; ln -sfn ../$$c/spec/ota1_dc/$$c build/plots/gain/$$c; done
	$(PY) tools/plot_gain.py build/plots/gain doc/plots/ota1_gain.png
	cp build/demo/demo.png doc/plots/demo.png

# The model's curves alone: the model bench at tt, ss_cold and ff_hot (one after another, each
# into build/plots/model_CORNER), then tools/plot_model.py, which rebuilds each corner's parameters
# from its run folder's block runs (model/blocks.py, read_run), checks them against what the run
# printed, and draws doc/plots/spectrum_ff_hot.png (-6 dBFS at 490 Hz at ff_hot, the worst corner
# for SNDR) and doc/plots/sndr_level.png (SNDR against input level at tt and at ss_cold, the worst
# corner for dynamic range). About 15 minutes alone: the bench runs took 3.5 to 5 minutes each,
# the loop runs (61 levels at two corners, 1.1 s each) 2.5 minutes.
MODEL_PLOT_CORNERS := tt ss_cold ff_hot
plots-model: $(VENV)/.ok layout
	for c in $(MODEL_PLOT_CORNERS); do rm -rf build/plots/model_$$c; \
	  signoff sim signoff/metermodulator.toml model --corner $$c --out build/plots/model_$$c || exit 1; done
	$(PY) tools/plot_model.py --spectrum build/plots/model_ff_hot/spec/model/ff_hot \
	  --levels build/plots/model_tt/spec/model/tt build/plots/model_ss_cold/spec/model/ss_cold --outdir doc/plots

# The decimator (rtl/sinc3.sv) through the kit's stock OpenROAD flow on sky130hd into build/flow/
# (flow/sinc3_flow.sh, the bench sinc3_flow: about 2.5 minutes alone), and the picture of its
# routed block, doc/plots/sinc3_routed.png, drawn from the flow's final GDS by flow/plot_routed.py.
flow:
	bash flow/sinc3_flow.sh

flow-plot: flow
	$(PYTHON_EXE) flow/plot_routed.py build/flow/results/sky130hd/sinc3/base/6_final.gds doc/plots/sinc3_routed.png

# The drawn cells' GDS, from the drawing script (never committed): build/gds/CELL.gds for each
# cell of DRAWN (ota1 by layout/ota1.py, bootsw by layout/bootsw.py, int1sw by layout/int1sw.py,
# int1's assembly by layout/int1.py, all on layout/primitives.py, through draw.py). Always redrawn (it takes seconds), so that a patched
# copy of a script is never judged on an old GDS. The scripts need KLayout's Python module:
# $PYTHON_EXE on this machine.
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN      := ota1 bootsw int1sw int1
layout:
	@mkdir -p build/gds
	@set -e; for c in $(DRAWN); do $(PYTHON_EXE) layout/draw.py $$c build/gds/$$c.gds; echo "drew build/gds/$$c.gds"; done

# The committed pictures of the layouts (doc/plots/ota1_layout.png, int1_layout.png), drawn by
# layout/plot_layout.py with KLayout's LayoutView from the GDS that `make layout` writes.
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/ota1.gds doc/plots/ota1_layout.png 1400
	$(PYTHON_EXE) layout/plot_layout.py build/gds/int1.gds doc/plots/int1_layout.png 700

# One bench at one corner while designing, e.g. `make sim-ota1_dc CORNER=ss_cold`.
CORNER ?= tt
sim-%:
	signoff sim signoff/metermodulator.toml $* --corner $(CORNER) --out build/sim-$*

$(VENV)/.ok:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

clean:
	rm -rf build

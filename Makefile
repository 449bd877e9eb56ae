# puffer-quantizer build

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = $(wildcard xschem/*.sch)
NETLISTS = $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists loop cosim model layout test check signoff sine sine-corners decision-sweep testmode-exit crossed clean

all: netlists loop cosim model layout

# Netlist leaf cells
# xschem exits with no netlist when HOME has no .xschem folder, so one is made first.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Derive loop coefficients and component values
loop: build/loop/values.spice

build/loop/values.spice: $(wildcard puffer/loop/*.py)
	$(PYTHON) -m puffer.loop.design --out build/loop

# Compile the test logic for d_cosim
cosim: build/cosim/test_ctrl.vvp

build/cosim/test_ctrl.vvp: rtl/test_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# Compile the real-number model and its testbenches
# Verilator runs the long records; the Icarus build serves the cross-check and the logic benches.
# Each executable is renamed into place, because a run still using the old one blocks a copy over it.
MODEL_SOURCES = model/parameters.sv model/timebase.sv model/input_noise.sv model/integrator.sv \
	model/quantizer_input.sv model/quantizer.sv model/dac1.sv model/dac_fixed.sv \
	model/modulator_model.sv rtl/test_ctrl.sv
VERILATOR_FLAGS = --binary --timing -O3 -Wno-ZERODLY --build-jobs 2 -MAKEFLAGS OPT_FAST=-O2

model: build/model/model_bench build/model/pulse_bench build/model/model_bench.vvp build/model/nominal.txt

build/model/%_bench: model/%_bench.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module $*_bench -Mdir build/model/$*_bench.obj -o $*_bench \
	  $(MODEL_SOURCES) $< > build/model/$*_bench.log 2>&1 || { tail -20 build/model/$*_bench.log; exit 1; }
	cp build/model/$*_bench.obj/$*_bench $@.new && mv -f $@.new $@

build/model/model_bench.vvp: model/model_bench.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -s model_bench -o $@ $(MODEL_SOURCES) $<

build/model/nominal.txt: build/loop/values.spice puffer/model/nominal.py puffer/model/parameters.py
	$(PYTHON) -m puffer.model.nominal --loop build/loop/values.json --out $@

# Draw the quantizer core
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/qcore.gds build/layout/qcore.spice

# Magic echoes every box, so its output goes to a log and only the summary is shown.
build/layout/qcore.gds: layout/qcore.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1
	@grep '^qcore:' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# Extract the core flat and merge the halves of its pairs, for the modulator's long runs
build/layout/qcore.spice: build/layout/qcore.gds layout/extract.tcl build/xschem/qcore.spice puffer/layout/netlist.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1
	@test -s build/layout/qcore_magic.spice || { echo "magic wrote no netlist, see build/layout/extract.log"; exit 1; }
	$(PYTHON) -m puffer.layout.netlist build/layout/qcore_magic.spice build/xschem/qcore.spice $@

# Install what the project uses
setup:
	bash scripts/setup.sh

# Run the tests
test: all
	$(PYTHON) -m pytest -q -rxX tests

# Run both sign-off configurations side by side, since the modulator's sine run sets the time
# The drawn core's lines carry a "qcore:" prefix, and a failed run of either fails the target.
# The core's runs yield the processor to the modulator's, whose queue holds the sine run back.
SIGNOFF_BOTH = status=0; mkdir -p build; rm -f build/qcore.status; \
	( nice -n 10 signoff run signoff/qcore.toml; echo $$? > build/qcore.status ) 2>&1 | sed -u 's/^/qcore: /' & \
	signoff run signoff/puffer.toml || status=1; \
	wait; test "$$(cat build/qcore.status 2>/dev/null)" = 0 || status=1; \
	exit $$status

# Run the tests, then the whole sign-off
check: test
	$(SIGNOFF_BOTH)

# Run the whole sign-off
signoff: all
	$(SIGNOFF_BOTH)

# Run the main job: the modulator on transistors at typical
sine: all
	signoff sim signoff/puffer.toml sine --corner tt
	$(PYTHON) -m puffer.measure.sine --plot doc/spectrum.png build/signoff/puffer.sim.sine/spec/sine/tt

# Run the transistor sine at both locked extremes and at the slow, hot, low-RC crossing, recorded outside CI
# The two configurations run side by side, each on one processor per corner.
sine-corners: all
	signoff sim signoff/puffer.toml sine --corner ss_cold,ff_hot --out build/sine_corners & \
	signoff sim crossed/puffer_crossed.toml sine --corner ss_hot_lowrc --out build/sine_crossed; \
	status=$$?; wait $$! || status=1; exit $$status

# Sweep the held edge in 20 ps steps at the locked corners and the slow, hot, low-RC crossing, recorded outside CI
decision-sweep: all
	signoff sim signoff/puffer.toml decision_path_whole --corner tt,ss_cold,ff_hot --out build/decision_sweep & \
	signoff sim crossed/puffer_crossed.toml decision_path_whole --corner ss_hot_lowrc --out build/decision_crossed; \
	status=$$?; wait $$! || status=1; exit $$status

# Leave test mode with a DC input on transistors at typical, recorded outside CI
testmode-exit: all
	signoff sim signoff/puffer.toml testmode_exit --corner tt --out build/testmode_exit

# Run every block and the whole modulator at the crossed corners, recorded outside CI
crossed: all
	signoff run crossed/puffer_crossed.toml --out build/crossed

clean:
	rm -rf build

CTRL_RTL := rtl/mixlock_ctrl.sv rtl/regs.sv rtl/sequencer.sv rtl/freq_counter.sv \
	rtl/accumulator.sv rtl/gain_trim.sv rtl/divider.sv rtl/lock_detect.sv
RTL := rtl/mixlock_cosim.sv $(CTRL_RTL)
COSIM := build/cosim/mixlock_cosim.so
PYTHON ?= python3

.PHONY: all cosim lint test signoff loop whole-loop ring ring-crossings temperature ring-settle model noise_plot logic fits corners bringup layout layout-plot clean

all: cosim layout

cosim: $(COSIM)

# vlnggen names its output after a .v source, so an .sv build leaves a bare .so;
# it also exits 0 when verilator fails, which the mv turns into a failure
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 && mv .so mixlock_cosim.so

# yosys fails on any error, so a clean run means the top synthesises
lint:
	verilator --lint-only -Wall --top-module mixlock_ctrl $(CTRL_RTL)
	verilator --lint-only -Wall --top-module mixlock_cosim $(RTL)
	$(PYTHON) rtl/gain_table.py --check
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p 'read_slang $(CTRL_RTL); synth -top mixlock_ctrl; stat' > /dev/null

test: cosim lint
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run signoff/mixlock.toml

loop: cosim
	signoff sim signoff/mixlock.toml loop --corner tt

ring:
	signoff sim signoff/mixlock.toml ring --corner tt

# the whole transistor loop at the three corners side by side, about an hour;
# its results are recorded in doc/loop_bench.rst
whole-loop: cosim
	mkdir -p build/whole_loop
	cat signoff/mixlock.toml benches/whole_loop.toml > build/whole_loop/whole_loop.toml
	for corner in tt slow fast; do \
		signoff sim build/whole_loop/whole_loop.toml whole_loop --corner $$corner \
			--out build/signoff/whole_loop_$$corner > build/whole_loop/$$corner.log 2>&1 & \
	done; wait
	tail -n 40 build/whole_loop/*.log

# one corner at a time, since each fit runs three simulations side by side
# The fits bench stays out of the sign-off configuration, because the model and
# loop benches run the same fits; make fits adds it to a copy under build/.
# One corner at a time, since each fit runs three simulations side by side.
fits:
	mkdir -p build/fits
	cat signoff/mixlock.toml benches/fits.toml > build/fits/fits.toml
	for corner in tt slow fast; do \
		signoff sim build/fits/fits.toml fits --corner $$corner --out build/signoff/fits_$$corner || exit 1; \
		cp build/signoff/fits_$$corner/spec/fits/$$corner/fit.json tests/cases/fit_$$corner.json || exit 1; \
	done

model:
	signoff sim signoff/mixlock.toml model --corner tt --out build/signoff/model_tt

noise_plot:
	$(PYTHON) -m scripts.plot_noise build/signoff/model_tt/spec/model/tt doc/plots/noise_by_source_tt.png

logic:
	signoff sim signoff/mixlock.toml logic --corner tt --out build/signoff/logic

# block, ring and detector benches once at each crossing, two ngspice runs at a time;
# the configuration and the log are left in build/corners
corners:
	$(PYTHON) -m scripts.corners --jobs 2

ring-crossings:
	signoff sim signoff/mixlock.toml ring --corner slow --at temp=-40,125 --out build/signoff/ring_slow
	signoff sim signoff/mixlock.toml ring --corner fast --at temp=-40,125 --out build/signoff/ring_fast

temperature:
	for corner in tt slow fast; do \
		signoff sim signoff/mixlock.toml temperature --corner $$corner --out build/signoff/temperature_$$corner || exit 1; \
	done

ring-settle:
	signoff sim signoff/mixlock.toml ring_settle --corner tt

# magic exits 0 even when the script fails, so the gds is removed first and checked after
layout:
	mkdir -p build/layout
	rm -f build/layout/ring.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl > build/layout/magic.log 2>&1
	test -s build/layout/ring.gds

layout-plot: layout
	$(PYTHON) -m scripts.plot_layout build/layout/ring.gds doc/plots/ring_layout.png 900

clean:
	rm -rf build

bringup:
	mkdir -p build/bringup && cd build/bringup && ngspice -b ../../benches/bringup/loop_behavioural.sp

CTRL_RTL := rtl/mixlock_ctrl.sv rtl/regs.sv rtl/sequencer.sv rtl/freq_counter.sv rtl/clock_gate.sv \
	rtl/accumulator.sv rtl/dac_lines.sv rtl/gain_trim.sv rtl/divider.sv rtl/lock_detect.sv
RTL := rtl/mixlock_cosim.sv $(CTRL_RTL)
COSIM := build/cosim/mixlock_cosim.so
GDS := build/layout/ring.gds
MODEL_RUN := build/signoff/model_tt/spec/model/tt
PYTHON ?= python3

.PHONY: all deps cosim lint test signoff loop whole-loop whole-loop-ratios ring ring-crossings temperature ring-settle model noise_plot logic flow datasheet tuning_plot cold_start_plot fits corners bringup layout layout-plot clean

all: cosim layout

# pip runs only when a pinned package is missing or at another version
deps:
	@$(PYTHON) -c 'import sys; from importlib.metadata import version; pins = [line.split("#")[0].split("==") for line in open("requirements.txt")]; sys.exit(any(version(pin[0].strip()) != pin[1].strip() for pin in pins if len(pin) == 2))' 2> /dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

cosim: $(COSIM)

layout: $(GDS)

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

test: deps $(COSIM) lint
	$(PYTHON) -m pytest -q tests

signoff: deps $(COSIM) $(GDS)
	signoff run signoff/mixlock.toml

loop: deps $(COSIM) $(GDS)
	signoff sim signoff/mixlock.toml loop --corner tt

ring: $(GDS)
	signoff sim signoff/mixlock.toml ring --corner tt

# the whole transistor loop at the three corners side by side, about an hour;
# its results are recorded in doc/loop_bench.rst
whole-loop: deps $(COSIM) $(GDS)
	mkdir -p build/whole_loop
	cat signoff/mixlock.toml benches/whole_loop.toml > build/whole_loop/whole_loop.toml
	for corner in tt slow fast; do \
		signoff sim build/whole_loop/whole_loop.toml whole_loop --corner $$corner \
			--out build/signoff/whole_loop_$$corner > build/whole_loop/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 40 build/whole_loop/tt.log build/whole_loop/slow.log build/whole_loop/fast.log; exit $$status

# the whole transistor loop at N = 16 and 20 (0.8 and 1.0 GHz) at tt, side by side
whole-loop-ratios: deps $(COSIM) $(GDS)
	mkdir -p build/whole_loop
	cat signoff/mixlock.toml benches/whole_loop.toml > build/whole_loop/whole_loop.toml
	for ndiv in 16 20; do \
		signoff sim build/whole_loop/whole_loop.toml whole_loop_$$ndiv --corner tt \
			--out build/signoff/whole_loop_$${ndiv}_tt > build/whole_loop/tt_$$ndiv.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 40 build/whole_loop/tt_16.log build/whole_loop/tt_20.log; exit $$status

# the fits bench is kept out of the sign-off configuration, because the model and
# loop benches run the same fits, and is appended to a copy under build/ instead.
# one corner at a time, since each fit runs three simulations side by side
fits: deps $(GDS)
	mkdir -p build/fits
	cat signoff/mixlock.toml benches/fits.toml > build/fits/fits.toml
	for corner in tt slow fast; do \
		signoff sim build/fits/fits.toml fits --corner $$corner --out build/signoff/fits_$$corner || exit 1; \
		cp build/signoff/fits_$$corner/spec/fits/$$corner/fit.json tests/cases/fit_$$corner.json || exit 1; \
	done

model: deps $(GDS)
	signoff sim signoff/mixlock.toml model --corner tt --out build/signoff/model_tt

# the plot reads the last model run, and makes one only when there is none
$(MODEL_RUN)/noise_by_source.csv:
	$(MAKE) model

noise_plot: deps $(MODEL_RUN)/noise_by_source.csv
	$(PYTHON) -m scripts.plot_noise $(MODEL_RUN) doc/plots/noise_by_source_tt.png

logic: deps
	signoff sim signoff/mixlock.toml logic --corner tt --out build/signoff/logic

flow: deps
	signoff sim signoff/mixlock.toml flow --corner tt --out build/signoff/flow

# the run tree of a whole sign-off, mixlock/ and ring/ each with report.json
RUN ?= build/signoff
RUN_NAME ?=

datasheet:
	@test -f $(RUN)/mixlock/report.json && test -f $(RUN)/ring/report.json \
		|| { echo "datasheet: $(RUN) holds no whole sign-off run (mixlock/ and ring/ with report.json); give RUN=FOLDER"; exit 1; }
	$(PYTHON) scripts/datasheet_rows.py $(RUN) doc/datasheet_rows.rst $(if $(RUN_NAME),--run "$(RUN_NAME)")

tuning_plot: deps
	@test -f $(RUN)/mixlock/spec/model/tt/fit.json \
		|| { echo "tuning_plot: no model bench run in $(RUN)/mixlock/spec/model; give RUN=FOLDER"; exit 1; }
	$(PYTHON) -m scripts.plot_tuning $(RUN)/mixlock/spec/model doc/plots/ring_tuning.png

cold_start_plot: deps
	@test -f $(RUN)/mixlock/spec/model/tt/cold_start_24/results.json \
		|| { echo "cold_start_plot: no cold start in $(RUN)/mixlock/spec/model/tt; give RUN=FOLDER"; exit 1; }
	$(PYTHON) -m scripts.plot_cold_start $(RUN)/mixlock/spec/model/tt doc/plots/cold_start_tt.png

# block, ring and detector benches once at each crossing, two ngspice runs at a time;
# the configuration and the log are left in build/corners
corners: $(GDS)
	$(PYTHON) -m scripts.corners --jobs 2

ring-crossings: $(GDS)
	signoff sim signoff/mixlock.toml ring --corner slow --at temp=-40,125 --out build/signoff/ring_slow
	signoff sim signoff/mixlock.toml ring --corner fast --at temp=-40,125 --out build/signoff/ring_fast

temperature: $(GDS)
	for corner in tt slow fast; do \
		signoff sim signoff/mixlock.toml temperature --corner $$corner --out build/signoff/temperature_$$corner || exit 1; \
	done

ring-settle: $(GDS)
	signoff sim signoff/mixlock.toml ring_settle --corner tt

# magic exits 0 even when the script fails, so the gds is removed first and checked after
$(GDS): layout/ring.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl > build/layout/magic.log 2>&1
	test -s $@

layout-plot: deps $(GDS)
	$(PYTHON) -m scripts.plot_layout $(GDS) doc/plots/ring_layout.png 900

clean:
	rm -rf build

bringup:
	mkdir -p build/bringup && cd build/bringup && ngspice -b ../../benches/bringup/loop_behavioural.sp

# chequer mixer: build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/mixer.toml
ARRAY_CONFIG := signoff/array.toml

.PHONY: all check test signoff sim tables logic-reset logic-flow logic-bench crossings phase-sources model-records live-if layout picture clean
all: mixcal-cosim layout logic-flow

include rtl/mixcal.mk

test: all
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, so the array's DRC, LVS and extraction overlap the whole IP's
# simulations; the pending list is printed whatever the verdicts.
signoff: all
	status=0; \
	signoff run $(ARRAY_CONFIG) > build/signoff-array.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$array || status=$$?; \
	cat build/signoff-array.log; cat signoff/pending; exit $$status

# The tests run beside the sign-off, which takes far longer, and both verdicts count; their output
# follows the sign-off's.
check: all
	status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	wait $$tests || status=$$?; \
	cat build/pytest.log; exit $$status

# the whole IP from reset through calibration into mixing, at typical
sim: all
	signoff sim $(CONFIG) chip --corner typ

# generated tables, committed with their generators
tables:
	$(PYTHON) scripts/lo_table.py
	$(PYTHON) scripts/trim_table.py

clean:
	rm -rf build

# block benches at the crossings of the corners, outside CI; results in runs/crossings.md
crossings: all
	$(PYTHON) scripts/crossings.py

# the array bench's phase and cross sources, from the whole IP's phase timing at three corners
phase-sources: all
	signoff sim benches/phase_timing.toml phase_timing --corner typ,slow_cold,fast_hot -j 3
	$(PYTHON) scripts/phase_sources.py

# records too long for CI, on the model at typ; results in runs/model/
model-records:
	$(PYTHON) scripts/model_records.py

# calibration under a live full-scale IF on the model at slow_cold, searches and hold pairs side
# by side; results in runs/live_if_model.md
live-if:
	$(PYTHON) scripts/live_if_sweep.py

# drawn array, redrawn from the sizes in spice/cell.spice and spice/array.spice
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/array.gds

# LU.b and the wide-line spacing are measured again by our own script, which removes a failing GDS
build/layout/array.gds: scripts/draw_array.py scripts/layout_rules.py spice/cell.spice spice/array.spice
	$(KLAYOUT_PYTHON) scripts/draw_array.py -o $@
	$(KLAYOUT_PYTHON) scripts/layout_rules.py $@ || { rm -f $@; exit 1; }

# picture of the array for doc/, committed with its generator
picture: build/layout/array.gds
	klayout -zz -r scripts/array_picture.py -rd gds=build/layout/array.gds -rd png=doc/array_layout.png

# Icarus reset test of mixcal: prints unknown_outputs for the logic_reset row
logic-reset:
	mkdir -p build/tests
	iverilog -g2012 -Wall -Wno-timescale -o build/tests/mixcal_reset_tb.vvp tests/rtl/mixcal_reset_tb.sv rtl/mixcal.sv
	vvp -n build/tests/mixcal_reset_tb.vvp | tee build/tests/mixcal_reset_tb.log | grep -E '^(unknown_outputs|failures) = [0-9]+$$'
	! grep -q FAIL build/tests/mixcal_reset_tb.log

# mixcal through the kit's stock OpenROAD flow, about a CPU minute; the logic_flow bench reads its
# figures file
logic-flow: build/flow/mixcal/figures.txt

build/flow/mixcal/figures.txt: rtl/mixcal.sv scripts/logic_flow.sh chequer/flow.py $(wildcard flow/mixcal/*)
	scripts/logic_flow.sh

# Icarus bench of mixcal around the model at typ: prints failures for the logic_bench row. A
# failed check is counted in the figure, so the target fails only when the bench cannot run.
# Tests replace the RTL with a stand-in and the parameters with broken ones.
LOGIC_BENCH_RTL ?= rtl/mixcal.sv
LOGIC_BENCH_ARGS ?= benches/data/model_typ.args
LOGIC_BENCH_BUILD ?= build/tests/logic_bench
LOGIC_BENCH_TONE := +amplitude=0 +frequency=10e6 +tone_phase=0 +tone_start=0 +tone_stop=1 +source_resistance=200

logic-bench:
	mkdir -p $(LOGIC_BENCH_BUILD)
	rm -f $(LOGIC_BENCH_BUILD)/bench.vvp $(LOGIC_BENCH_BUILD)/bench.log
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BENCH_BUILD)/bench.vvp tests/rtl/mixcal_model_tb.sv model/mixer_model.sv $(LOGIC_BENCH_RTL)
	grep -v '^//' $(LOGIC_BENCH_ARGS) > $(LOGIC_BENCH_BUILD)/model.args
	vvp -n $(LOGIC_BENCH_BUILD)/bench.vvp $$(cat $(LOGIC_BENCH_BUILD)/model.args) $(LOGIC_BENCH_TONE) > $(LOGIC_BENCH_BUILD)/bench.log
	grep '^FAIL' $(LOGIC_BENCH_BUILD)/bench.log || true
	test "$$(grep -c -E '^failures = [0-9]+$$' $(LOGIC_BENCH_BUILD)/bench.log)" = 1
	grep -E '^(nearest_level_misses|failures) = [0-9]+$$' $(LOGIC_BENCH_BUILD)/bench.log

PYTHON ?= python3
CONFIG := signoff/oshspur.toml
CELLS := bias pfd booster_conv booster_seq booster_fire cp lpf vco fbdiv outbuf

.PHONY: all setup build model tables pytest signoff test loop inlock loop-full vco fire-corners conv-corners crossings results-table plots layout layout-plot clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Every cell and the analog top must parse and find an operating point inside the rails at each corner
CORNERS := tt ss ff

build: setup model layout
	$(MAKE) -j3 $(CORNERS:%=build/netlist_%/op.log)

build/netlist_%/op.log: $(CELLS:%=cells/%.spice) cells/pll.spice tools/check_netlist.py
	$(PYTHON) tools/check_netlist.py --out build/netlist_$* --corner $*

# Behavioural model: the Verilog-A ring and filter, and pll_ctrl built by Verilator for d_cosim
build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/ring.osdi build/model/lpf.osdi
	$(PYTHON) -c "from model import behaviour; print(behaviour.logic_library())"

tables:
	$(PYTHON) tools/tables.py --out doc/tables

pytest: setup
	$(PYTHON) -m pytest -q

# Every configuration in signoff/, whole
signoff:
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: build pytest signoff

# Main job: the whole transistor loop at tt, printing its lock figures
loop: setup
	signoff sim $(CONFIG) loop --corner tt

# Ten cycles from 0.2 ns off lock, then spurs and power once settled, every corner
inlock: setup
	signoff sim $(CONFIG) inlock --corner tt,ss,ff

# Whole transistor loop from a 0.5 ns step at ss and ff, 2 us each, recorded whether it passes or not
loop-full: setup
	@status=0; for corner in ss ff; do \
		$(PYTHON) benches/loop.py --corner $$corner --full --no-model --out build/run/loop_full_$$corner \
			> doc/runs/loop_full_$$corner.txt 2>&1 || status=1; cat doc/runs/loop_full_$$corner.txt; done; exit $$status

vco:
	signoff sim $(CONFIG) vco --corner tt,ss,ff

# Control logic: Verilator bench around the behavioural loop and the Icarus reset test
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# Stock OpenROAD flow on the logic, sky130hd, slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py --out build/flow

# Recorded sweeps outside CI
fire-corners:
	signoff sim -j 1 $(CONFIG) fire --corner ss,ff | tee doc/runs/fire_corners.txt

conv-corners:
	signoff sim -j 1 $(CONFIG) conv --corner ss,ff | tee doc/runs/conv_corners.txt

# Transfer cases that sign-off leaves out: N = 12 and 16 at tt and ff, and errors of 0.5 ns either way at the corner's own N
.PHONY: transfer-corners
transfer-corners:
	@status=0; for corner in tt ss ff; do \
		echo "== transfer $$corner"; $(PYTHON) benches/transfer.py --corner $$corner --rest --out build/run/transfer_rest_$$corner || status=1; \
	done > doc/runs/transfer_corners.txt 2>&1; cat doc/runs/transfer_corners.txt; exit $$status

# Each block's shortest bench at the crossings of supply, temperature and passives, judged by
# signoff from crossings/crossings.toml and recorded whether it passes or not
crossings:
	@status=0; { echo "commit $$(git rev-parse --short HEAD)"; signoff run crossings/crossings.toml -j 2 || status=1; echo; \
		$(PYTHON) tools/bench_times.py build/signoff/crossings/spec || status=1; \
		echo; echo "CPU, user and system, of this shell and then of signoff with every run it started:"; times; } > doc/runs/crossings.txt 2>&1; \
		cat doc/runs/crossings.txt; exit $$status

# The README's results table, written from the last sign-off run
results-table:
	$(PYTHON) tools/results_table.py --readme README.md

build/run/loop_tt/loop.txt:
	$(PYTHON) benches/loop.py --corner tt --no-model --out build/run/loop_tt

plots: build/run/loop_tt/loop.txt
	$(PYTHON) tools/plot_tuning.py --out doc/plots/tuning.png
	$(PYTHON) tools/plot_lock.py build/run/loop_tt/loop.txt --vctrl "v(vctrl)" --ref "v(ref)" --fb "v(fb)" --out doc/plots/lock.png \
		--title "Transistor loop at tt, N = 14, 0.5 ns step (schematic, benches/loop.py)"

# Jitter estimate with the nominal loop values, outside sign-off
noise-budget:
	$(PYTHON) model/noise.py --corner ss --json build/run/noise/ss.json
	$(PYTHON) model/noise.py --corner ff --json build/run/noise/ff.json
	$(PYTHON) model/noise.py --corner tt --json build/run/noise/tt.json --plot doc/plots/phase_noise.png

# Drawn booster_conv and its picture
layout: setup
	$(PYTHON) layout/booster_conv.py --out build/layout/booster_conv.gds

layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} tools/plot_layout.py build/layout/booster_conv.gds --out doc/plots/booster_conv_layout.png

clean:
	rm -rf build

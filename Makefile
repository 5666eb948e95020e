PYTHON ?= python3
CONFIG := signoff/oshspur.toml
CELLS := bias pfd booster_conv booster_seq booster_fire cp lpf vco fbdiv outbuf

.PHONY: all setup build model tables pytest signoff test loop inlock loop-full loop-full-ss loop-full-ff model-n-sweep power-blocks vco fire-corners conv-corners crossings datasheet plots layout layout-plot spurs clean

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

# Whole transistor loop from a 0.5 ns step at ss and ff, 2 us each, recorded whether it passes or not.
# booster_conv is simulated from its extraction, as in sign-off; make -j2 loop-full runs both corners at once.
EXTRACTED := build/extracted/booster_conv.spice

$(EXTRACTED): build/layout/booster_conv.gds signoff/booster_conv.toml
	signoff extract signoff/booster_conv.toml booster_conv

build/layout/booster_conv.gds: layout/booster_conv.py
	$(PYTHON) layout/booster_conv.py --out $@

loop-full: loop-full-ss loop-full-ff

loop-full-ss loop-full-ff: loop-full-%: setup $(EXTRACTED)
	@command="$(PYTHON) benches/loop.py --corner $* --full --no-model --cell booster_conv=$(EXTRACTED) --out build/run/loop_full_$*"; \
		{ echo "# make loop-full, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches oshspur layout || echo ' with local changes'), $$(date -u +%Y-%m-%d)"; \
		echo "# $$command"; $$command; status=$$?; echo "exit_status = $$status"; exit $$status; } > doc/runs/loop_full_$*.txt 2>&1; \
		status=$$?; cat doc/runs/loop_full_$*.txt; exit $$status

# Supply power of every analog block in lock at tt, booster_conv extracted, recorded whether it passes or not
power-blocks: setup layout
	signoff extract signoff/booster_conv.toml booster_conv
	$(PYTHON) tools/power_blocks.py --out build/run/power_blocks --record doc/runs/power_blocks.txt --command "make power-blocks"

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

# Behavioural model's lock from reset at N = 12 to 16 at every corner, from the fits of the model
# bench, which runs once for the three corners when a fit is missing
MODEL_FITS := build/signoff/oshspur.sim.model/spec/model

$(CORNERS:%=$(MODEL_FITS)/%/fit/model_fit.json) &:
	signoff sim -j 2 $(CONFIG) model --corner tt,ss,ff > build/model_fits.log 2>&1 || echo "signoff sim exited non-zero, see build/model_fits.log"

.PHONY: model-n-sweep
model-n-sweep: model $(CORNERS:%=$(MODEL_FITS)/%/fit/model_fit.json)
	@$(PYTHON) tools/model_n_sweep.py $(foreach corner,$(CORNERS),--fit $(corner)=$(MODEL_FITS)/$(corner)/fit/model_fit.json) \
		--out build/run/model_n_sweep > doc/runs/model_n_sweep.txt 2>&1; status=$$?; cat doc/runs/model_n_sweep.txt; exit $$status

# Each block's shortest bench at the crossings of supply, temperature and passives, judged by
# signoff from crossings/crossings.toml and recorded whether it passes or not
CROSSINGS_JOBS ?= 2

crossings: layout
	@status=0; { echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches crossings layout || echo ' with local changes')"; signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) || status=1; echo; \
		$(PYTHON) tools/bench_times.py build/signoff/crossings/spec || status=1; \
		echo; echo "CPU, user and system, of this shell and then of signoff with every run it started:"; times; } > doc/runs/crossings.txt 2>&1; \
		cat doc/runs/crossings.txt; exit $$status

# Datasheet and the README's results table, from a sign-off run and the runs recorded in doc/runs
RUN ?= build/signoff/oshspur
datasheet:
	rm -rf build/datasheet && mkdir -p build/datasheet
	for corner in $(CORNERS); do SIGNOFF_DIR=$(RUN)/spec/vco/$$corner $(PYTHON) benches/vco_post.py \
		--csv build/datasheet/vco_bandmap_$$corner.csv --source "vco bench at $$corner of $(RUN)" || exit 1; done
	$(PYTHON) tools/plot_tuning.py --cases build/datasheet --out doc/plots/bandmap.png \
		--title "Band map, vco bench of the sign-off run (schematic)"
	$(PYTHON) tools/plot_step.py $(RUN)/spec/loop --out doc/plots/step_response.png \
		--title "Phase step of 0.5 ns, loop bench of the sign-off run (booster_conv extracted)"
	$(PYTHON) tools/datasheet.py --run $(RUN) --readme README.md

# Whole transistor loop in lock at tt with booster_conv extracted, booster engaged and bypassed, both
# runs at once on one thread each, recorded in doc/runs whether they pass or not
SPUR_STEPS := 400
spurs: layout
	signoff extract signoff/booster_conv.toml booster_conv
	$(PYTHON) tools/spurs.py --steps $(SPUR_STEPS) --settle 12 --cycles 8 --out build/run/spurs
	$(PYTHON) tools/plot_spurs.py --booster build/run/spurs/booster --bypassed build/run/spurs/bypassed --out doc/plots/spur_spectrum.png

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

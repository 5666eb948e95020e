PYTHON ?= python3
CONFIG := signoff/oshspur.toml
CELLS := bias pfd booster_conv booster_fire cp lpf vco fbdiv outbuf

.PHONY: all setup build tables pytest signoff test loop vco fire-corners conv-corners plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Every cell and the analog top must parse and find an operating point inside the rails at each corner
CORNERS := tt ss ff

build: setup
	$(MAKE) -j3 $(CORNERS:%=build/netlist_%/op.log)

build/netlist_%/op.log: $(CELLS:%=cells/%.spice) cells/pll.spice tools/check_netlist.py
	$(PYTHON) tools/check_netlist.py --out build/netlist_$* --corner $*

tables:
	$(PYTHON) tools/tables.py --out doc/tables

pytest: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

test: build pytest signoff

# Main job: the whole transistor loop at tt, printing its lock figures
loop: setup
	signoff sim $(CONFIG) loop --corner tt

vco:
	signoff sim $(CONFIG) vco --corner tt,ss,ff

# Recorded sweeps outside CI
fire-corners:
	signoff sim $(CONFIG) fire --corner ss,ff | tee doc/runs/fire_corners.txt

conv-corners:
	signoff sim $(CONFIG) conv --corner ss,ff | tee doc/runs/conv_corners.txt

plots:
	$(PYTHON) tools/plot_tuning.py --out doc/plots/tuning.png
	$(PYTHON) benches/loop.py --corner tt --out build/run/loop_tt
	$(PYTHON) tools/plot_lock.py build/run/loop_tt/loop.txt --vctrl "v(vctrl)" --ref "v(ref)" --fb "v(fb)" --out doc/plots/lock.png \
		--title "Transistor loop at tt, N = 14, band 6, reference 0.5 ns late at release (schematic, benches/loop.py)"

clean:
	rm -rf build

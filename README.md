# oshspur

oshspur is the clock PLL of a DRAM interface on SKY130. It multiplies a 50 MHz reference by N = 12 to 16 and delivers 600 to 800 MHz, in 50 MHz steps, to strobe logic that uses both clock edges. The loop is an integer-N charge-pump PLL with a spur-frequency booster between the phase detector and the pump. The booster samples each detector pulse width on a MIM capacitor (time-to-voltage) and replays it four times per reference cycle (voltage-to-time), each firing driving a quarter of the pump current. The firings fall N/4 VCO periods apart, using a tap on the divider's count for whole periods and the ring's quadrature phases for quarter periods, so the pump ripple moves from 50 MHz to 200 MHz for every N.

Every analog block is a hand-written transistor netlist on the sky130A PDK (cells/), sized from gm/ID and delay tables made from the kit's models by `tools/tables.py`. The control logic is synthesisable SystemVerilog (rtl/), and a behavioural model of the loop (model/) carries the long runs.

## Block diagram

```
            +------+  up,dn  +------------------+ up4,dn4 +----+  vctrl  +-----+ ph0..ph7
ref 50M --->| pfd  |-------->| booster_conv     |-------->| cp |----+--->| vco |------+
            +------+         | tvc -> vtc       |         +----+    |    +-----+      |
               ^ fb          +------------------+          gain    lpf      ^ band   | ck0,ck4
               |                   ^ fire                    ^       ^ preset_sel    +--> outbuf --> clk_out
               |             +------------------+  ph0 ph2 ph4 ph6 |       |         |       (dcc)
               |             | booster_fire     |<----------------------------------+
               |             +------------------+              |       |
               |                   ^ cnt[3:0]                  |       |
               +------------ fbdiv (TSPC counter 0..N-1) <--------------------- ph0
                                                               |       |
  pll_ctrl (rtl/): start-up, band search, loop-gain trim, lock, loss of reference, duty trim, registers
  bias: reference currents, band bias for the ring, filter presets vpre, vlo and vhi
```

| Cell | Function |
|---|---|
| bias | Resistor-defined current reference, filtered band bias for the ring, preset levels from a copy of the reference current |
| pfd | Three-state NAND detector with a reset delay of about 200 ps |
| booster_conv | Time-to-voltage converters with sampling and hold MIM capacitors, voltage-to-time converter with a shared reference ramp and comparator |
| booster_fire | Four firings per feedback cycle from the divider count, each retimed on its selected quadrature phase, with a per-N offset of whole quarter periods |
| cp | Current-steering pump, 24 uA (6 uA per firing in booster mode), three-bit gain code, unity-gain buffer on the idle switch nodes |
| lpf | R1 = 26 kohm, C1 = 30 pF, C2 = 1.25 pF, preset switch to one of three levels |
| vco | Four-stage pseudo-differential ring, 16 bands, CMOS level restore on eight phases and a separate restore stage for the output |
| fbdiv | TSPC synchronous counter, terminal count decoded a cycle early |
| outbuf | CMOS output buffer with switched-load duty corrector and its comparator |

The analog top `cells/pll.spice` instantiates the cells with estimated wire loads on every net between them. The logic's ports and registers are in `doc/logic.md`, the model in `doc/model.md`, and the design review in `doc/design_review.rst`.

## Results

RESULTS_TABLE

## Tools

The project needs ngspice 45 with KLU and XSPICE, the sky130A PDK under `$PDK_ROOT`, OpenVAF, Verilator 5 and Icarus Verilog (the logic bench and the model's co-simulation), Python 3.11 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/oshspur.toml` runs every bench at every corner and judges each figure against the locked limits in `signoff/oshspur.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the list of open items, `signoff/pending`.

## Set-up and use

On a fresh machine, these two commands do all the set-up:

```
make loop       # main job: the whole transistor loop at tt, printing its lock figures (about 35 CPU minutes)
bash .ci/run    # the tests: build, netlist check, pytest, then signoff run on every configuration in signoff/
```

| Target | What it does |
|---|---|
| `make build` | Python packages, the model's Verilog-A and co-simulated logic, and the operating point of the top and the pump at tt, ss and ff |
| `make pytest` | Tests of the measurement, model, noise and bench code |
| `make vco` | Band map at tt, ss and ff |
| `make logic` | Verilator bench of pll_ctrl and the Icarus reset test |
| `make inlock` | In-lock run of the whole transistor top at tt (spurs and power) |
| `make loop-full` | Whole transistor loop from a 0.5 ns step at ss and ff, recorded in doc/runs/ |
| `make fire-corners`, `make conv-corners`, `make transfer-corners` | Block benches at the corners that CI leaves out, recorded in doc/runs/ |
| `make crossings` | Each block's shortest bench at slow and cold, fast and hot at 1.71 V, and both opposite passive ends, recorded in doc/runs/crossings.txt |
| `make noise-budget` | Noise budget at every corner and doc/plots/phase_noise.png |
| `make tables`, `make plots` | Sizing tables, tuning and lock plots |

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the analog top |
| rtl/, tb/ | pll_ctrl and its Verilator and Icarus benches |
| model/ | Verilog-A ring and filter, model deck builder, linear loop and noise budget |
| benches/ | ngspice decks and bench scripts |
| oshspur/ | Measurement code used by the benches |
| tools/ | Sizing tables, netlist check, CPU table, crossings, plots |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design review table, block notes, design notes, runs and plots |
| tests/ | pytest tests, tests/cases/ (inputs the project writes) and tests/faults/ (planted faults) |

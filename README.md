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
| pfd | Three-state NAND detector whose reset is held back until both outputs have risen (330 ps at tt, 255 to 441 ps over corners) |
| booster_conv | Time-to-voltage converters with sampling and hold MIM capacitors, voltage-to-time converter with a shared reference ramp and comparator |
| booster_seq | Logic of the converters: input buffers, hold reset, share and sample reset after each pulse, fire buffers, width gates and bypass mux |
| booster_fire | Four firings per feedback cycle from the divider count, each retimed on its selected quadrature phase, with a per-N offset of whole quarter periods |
| cp | Current-steering pump, 24 uA (6 uA per firing in booster mode), four-bit gain code, unity-gain buffer on the idle switch nodes |
| lpf | R1 = 26 kohm, C1 = 30 pF, C2 = 1.25 pF, preset switch to one of three levels |
| vco | Four-stage pseudo-differential ring, 16 bands, CMOS level restore on eight phases and a separate restore stage for the output |
| fbdiv | TSPC synchronous counter, terminal count decoded a cycle early |
| outbuf | CMOS output buffer with switched-load duty corrector and its comparator |

The analog top `cells/pll.spice` instantiates the cells with estimated wire loads on every net between them. booster_conv is drawn by `layout/booster_conv.py` (gdstk, `make layout`, 251.6 by 97.3 um, 24,490 um2, 790 fF of extracted wiring). It passes DRC (KLayout deck and Magic's full rules) and LVS in `signoff/booster_conv.toml`, and every bench of the main configuration that holds it simulates its extraction (capacitance only) beside the other cells' schematics (doc/booster_conv.md, doc/notes/booster_conv-extracted-signoff.md). The other blocks are not drawn. The logic's ports and registers are in `doc/logic.md`, the model in `doc/model.md`, and the design review in `doc/design_review.rst`.

## Results

The table below holds every row of the specification and of the project at every corner it is judged at. It is written by `make datasheet` from the values of the last sign-off run, together with doc/datasheet.md, which adds each figure's margin and run folder, the pins and registers, the band map, the step response, the spurs with the booster engaged and bypassed, the jitter estimate, the area and the power by block. A row with mismatch samples gives the range over its samples and says how many gave no figure. The source column says whether a figure comes from the model, the schematic (with booster_conv's extracted layout where the bench holds it) or the RTL. A row marked missed stands on `signoff/pending` with its reason. doc/results.md explains how some of the rows are read.

<!-- results table: written by tools/results_table.py -->
From the sign-off run in /tmp/clean27/build/signoff/oshspur, verdict SIGNOFF OPEN, at commit 5818a2b. doc/datasheet.md gives each figure's margin and run.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 383.8 | 337.6 | 435.4 | vco | schematic |
| range_high | at least 800 MHz | 1216 | 972.4 | 1469 | vco | schematic |
| band_overlap | at least 40 % | 70.1 | 77.1 | 72.3 | vco | schematic |
| spur_50m | at most -35 dBc | -60.86 | -72.1 | -80.35 | inlock | schematic with booster_conv extracted |
| spur_200m | at most -35 dBc | -60.86 | -73.88 | -80.78 | inlock | schematic with booster_conv extracted |
| spur_50m_stretch | at most -40 dBc (stretch) | -60.86 | -72.1 | -80.35 | inlock | schematic with booster_conv extracted |
| spur_200m_stretch | at most -40 dBc (stretch) | -60.86 | -73.88 | -80.78 | inlock | schematic with booster_conv extracted |
| power | at most 14 mW | 5.694 |  |  | inlock | schematic with booster_conv extracted |
| duty_600m | 48 to 52 % | 49.53 to 50 in 6 of 6 samples | 49.37 to 50.3 in 6 of 6 samples | 49.58 to 50.23 in 6 of 6 samples | duty | schematic |
| duty_800m | 48 to 52 % | 49.3 to 50.36 in 6 of 6 samples | 49.51 to 50.37 in 6 of 6 samples | 49.42 to 50.01 in 6 of 6 samples | duty | schematic |
| static_phase | at most 100 ps | 82.27 to 221.3 in 6 of 6 samples (missed) | 123 to 245 in 6 of 6 samples (missed) | 70.15 to 176.4 in 6 of 6 samples (missed) | offset | schematic with booster_conv extracted |
| bandwidth_min | at least 1.5 MHz | 1.775, worst of 2 | 1.951, worst of 2 | 1.59, worst of 2 | model | model |
| bandwidth_max | at most 2.5 MHz | 2.393, worst of 2 | 2.447, worst of 2 | 2.196, worst of 2 | model | model |
| phase_margin | at least 45 deg | 60.29 | 59.84 | 61.57 | model | model |
| lock_time | at most 30 us | 26.42 | 26.42 | 26.44 | model | model |
| jitter | at most 12 ps | 29.36 (missed) | 36.64 (missed) | 36.27 (missed) | model | model |
| lock_typical | at most 150 ps | 60.99 |  |  | loop | schematic with booster_conv extracted |
| lock | at most 150 ps | 60.99 | 52.49 | 32.19 | loop | schematic with booster_conv extracted, fitted ring at ss and ff |
| model_agreement | at most 20 % | 7.6 | 10.66 | 8.6 | loop | schematic with booster_conv extracted, fitted ring at ss and ff |
| logic_cases | at least 10 | 45 |  |  | logic | RTL |
| logic_failures | at most 0 | 1 (missed) |  |  | logic | RTL |
| logic_reset | at most 0 | 0 |  |  | logic | RTL |
| flow_violations | at most 0 | 0 |  |  | flow | routed logic (stock flow) |
| flow_setup | at least 0 ns | 0.012 |  |  | flow | routed logic (stock flow) |
| flow_hold | at least 0 ns | 0.078 |  |  | flow | routed logic (stock flow) |
| crossing_ripple_hot | at most 40 uV | 23.62 |  |  | crossings | schematic |
| crossing_ripple_slow_low | at most 40 uV | 23.48 |  |  | crossings | schematic |
| crossing_preset_cold | at most 10 mV | 8.227 |  |  | crossings | schematic |
| crossing_range_low_fast_hot | at most 600 MHz | 522.2 |  |  | crossing_vco | schematic |
| crossing_range_high_fast_hot | at least 800 MHz | 1375 |  |  | crossing_vco | schematic |
| model_speed | at least 200 | 6868 | 6084 | 1.111e+04 | model | model |
| model_gain_agreement | at most 10 % | 7.6 | 10.66 (missed) | 8.6 | loop | schematic with booster_conv extracted, fitted ring at ss and ff |
| model_lock_runs | at most 0 | 0 | 0 | 0 | model | model |
| trim_residue | at most 4 % | 3.15 | 2.21 | 5.03 (missed) | model | model |
| fire_spacing | at most 20 ps | 2.678 |  |  | fire | schematic |
| fire_count | 4 to 4 | 4 |  |  | fire | schematic |
| divider_fast | at least 1 | 1 | 1 | 1 | divider | schematic |
| conv_linear | at most 25 ps | 7.823 |  |  | conv | schematic with booster_conv extracted |
| conv_gain_up | 0.97 to 1.03 | 1.057 (missed) |  |  | conv | schematic with booster_conv extracted |
| conv_gain_dn | 0.97 to 1.03 | 1.05 (missed) |  |  | conv | schematic with booster_conv extracted |
| conv_gain_match | at most 2 % | 0.7425 |  |  | conv | schematic with booster_conv extracted |
| transfer_share_margin | at least 0.3 ns | 0.8405 | 0.6883 | 1.212 | transfer | schematic with booster_conv extracted |
| transfer_trip_margin | at least 0.3 ns | 0.6737 | 0.3063 | 0.6137 | transfer | schematic with booster_conv extracted |
| transfer_width | at most 50 ps | 18.51 | 45.15 | 10.66 | transfer | schematic with booster_conv extracted |
| loop_step_range | at most 1 ns | 0.5104 | 0.507 | 0.5104 | loop | schematic with booster_conv extracted, fitted ring at ss and ff |
| band_bias_ripple | at most 40 uV | 0.001431 | 0.00183 | 0.001574 | inlock | schematic with booster_conv extracted |
| loop_fire_count_min | at least 4 | 4 | 4 | 4 | inlock | schematic with booster_conv extracted |
| loop_fire_count_max | at most 4 | 4 | 4 | 4 | inlock | schematic with booster_conv extracted |
| loop_periods | at least 1 | 1 | 1 | 1 | inlock | schematic with booster_conv extracted |
| loop_charge_sign | at least 1 | 1 | 1 | 1 | inlock | schematic with booster_conv extracted |
| pump_window | at most 2 % | 0.2449 | 0.4423 | 0.2762 | pump | schematic |
| pump_mismatch | at most 5 % | 0.3366 | 0.5065 | 0.3966 | pump | schematic |
| bias_ir1 | at most 3 % | 0.479 | 2.875 | 2.76 | bias | schematic |
| preset_levels | at least 1 | 1 | 1 | 1 | bias | schematic |
| band_bias_supply_ripple | at most 40 uV | 12.02 | 10.76 | 17.13 | bias | schematic |
| band_holds_hot | at least 1 | 1 | 1 | 1 | drift | schematic |
| band_holds_cold | at least 1 | 1 | 1 | 1 | drift | schematic |
| vco_kvco_flat | at most 7 % | 5.4 | 7.5 (missed) | 7.8 (missed) | vco | schematic |
| dcc_reach_up | at least 100 ps | 140.8 | 158.5 | 103.5 | outbuf | schematic |
| dcc_reach_down | at least 100 ps | 184.3 | 210.2 | 134 | outbuf | schematic |
| dcc_decision | at most 150 ns | 32.2 | 35.78 | 38.02 | outbuf | schematic |
| dcc_chop | at least 1 | 1 | 1 | 1 | outbuf | schematic |
| ring_current_mismatch | at most 8 % | 0.5922 to 6.724 in 6 of 6 samples | 0.6373 to 8.787 in 6 of 6 samples (missed) | 0.8997 to 7.42 in 6 of 6 samples | ring_current | schematic |
| outbuf_power | at most 1.5 mW | 1.1 |  |  | outbuf | schematic |
<!-- end of results table -->

## Tools

The project needs ngspice 45 with KLU and XSPICE, the sky130A PDK under `$PDK_ROOT`, OpenVAF, Verilator 5 and Icarus Verilog (the logic bench and the model's co-simulation), Python 3.11 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/oshspur.toml` runs every bench at every corner and judges each figure against the locked limits in `signoff/oshspur.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the list of open items, `signoff/pending`.

## Set-up and use

On a fresh machine, these two commands do all the set-up:

```
make loop       # main job: the whole transistor loop at tt, printing its lock figures (about 16 CPU minutes)
bash .ci/run    # the tests: build, netlist check, pytest, then signoff run on every configuration in signoff/
```

`bash .ci/run --setup-only` installs what is missing, checks the tools and the kit, and stops.

| Target | What it does |
|---|---|
| `make build` | Python packages, the model's Verilog-A and co-simulated logic, and the operating point of the top and the pump at tt, ss and ff |
| `make pytest` | Tests of the measurement, model, noise and bench code |
| `make vco` | Band map at tt, ss and ff |
| `make logic` | Verilator bench of pll_ctrl and the Icarus reset test |
| `make inlock` | In-lock run of the whole transistor top at tt, ss and ff (spurs and power) |
| `make loop-full` | Whole transistor loop from a 0.5 ns step at ss and ff with booster_conv's extraction, recorded in doc/runs/ |
| `make model-n-sweep` | The behavioural model's lock from reset at N = 12 to 16 at tt, ss and ff from each corner's fitted blocks, recorded in doc/runs/model_n_sweep.txt |
| `make spurs` | In-lock runs at tt with the booster engaged and bypassed at 400 steps a VCO cycle, recorded in doc/runs/spurs_*.txt, and doc/plots/spur_spectrum.png |
| `make power-blocks` | Supply power of each analog block in lock at tt, recorded in doc/runs/power_blocks.txt |
| `make flow` | The kit's stock OpenROAD flow on pll_ctrl for sky130hd at the slow and fast corners (flow/), as the sign-off bench flow runs it |
| `make layout`, `make layout-plot` | booster_conv's GDS from layout/booster_conv.py, and doc/plots/booster_conv_layout.png |
| `make fire-corners`, `make conv-corners`, `make transfer-corners` | Block benches at the corners that CI leaves out, recorded in doc/runs/ |
| `make crossings` | `signoff run crossings/crossings.toml`: each block's shortest bench and the model's loop rows at slow and cold, fast and hot at either supply end, and both opposite passive ends, recorded in doc/runs/crossings.txt |
| `make datasheet` | doc/datasheet.md, its plots and the results table above, written from the sign-off run in build/signoff/oshspur (`RUN=` names another) |
| `python3 tools/vco_bandmaps.py` | The band maps of tests/cases, generated from the vco bench at tt, ss and ff |
| `make noise-budget` | Noise budget at every corner and doc/plots/phase_noise.png |
| `make tables`, `make plots` | Sizing tables, tuning and lock plots |

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the analog top |
| rtl/, tb/ | pll_ctrl and its Verilator and Icarus benches |
| flow/ | The stock OpenROAD flow's configuration, SDC and run script for pll_ctrl |
| layout/ | booster_conv's gdstk layout script |
| model/ | Verilog-A ring and filter, model deck builder, linear loop and noise budget |
| benches/ | ngspice decks and bench scripts |
| oshspur/ | The ngspice runner and the measurement code that the benches and the model share |
| tools/ | Sizing tables, netlist check, CPU table, results table, band maps, crossings bench, plots |
| crossings/ | The crossing configuration, run by `make crossings` outside CI |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Datasheet, design review table, block notes, design notes, runs and plots |
| tests/ | pytest tests, tests/cases/ (inputs the project writes) and tests/faults/ (planted faults) |

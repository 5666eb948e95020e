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

The table holds every row of the specification and of the project at every corner it is judged at, from `signoff run signoff/oshspur.toml` in `.ci/run` on a clean clone of commit 5c353df (written by `tools/results_table.py` from the run's values.csv, with the rows that have mismatch samples filled in from each sample's log, because values.csv leaves out a row with a failed sample). Figures are from the schematic (hand-written cells with estimated wire loads) or from the behavioural model fitted to it in the same run. Nothing is from an extracted layout yet. Where a row has mismatch samples, the worst sample is given. A row marked missed stands on `signoff/pending` with its reason. That run ended SIGNOFF OPEN with its three planted faults caught, and took 226.6 CPU minutes (benches 209.6, fault reruns 17.0), within the 240 of the budget, and 46 minutes on 8 cores against an aim of about 35. A second clean-clone run, of commit 2d38f2e with the same benches and cells, gave the same figures but took 282.7 CPU minutes and 55 minutes, every bench 1.1 to 1.65 times slower, so the budget is not met with margin (ci_budget on `signoff/pending`). Its ff in-lock and ten-cycle figures come from decks at 100 time steps a VCO cycle (doc/notes/ff-cold-time-step.md). The duty and static_phase rows are those of the run of d1632c9 as well, because their benches and cells did not change and the runs repeated them to the last digit. The static_phase samples are other draws than in earlier runs, because the pump's cell changed (doc/notes/cp-enable-biased.md).

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 444.1 | 399.7 | 500.1 | vco | schematic |
| range_high | at least 800 MHz | 1269 | 1031 | 1521 | vco | schematic |
| band_overlap | at least 40 % | 72.2 | 72.5 | 74.5 | vco | schematic |
| spur_50m | at most -35 dBc | -70.48 | -74.42 | -85.53 | inlock | schematic |
| spur_200m | at most -35 dBc | -74.03 | -80.83 | -84.6 | inlock | schematic |
| spur_50m_stretch | at most -40 dBc (stretch) | -70.48 | -74.42 | -85.53 | inlock | schematic |
| spur_200m_stretch | at most -40 dBc (stretch) | -74.03 | -80.83 | -84.6 | inlock | schematic |
| power | at most 14 mW | 5.497 |  |  | inlock | schematic |
| duty_600m | 48 to 52 % | 49.76 to 50.07, 6 samples | 49.66 to 50.39, 6 samples | 49.78 to 49.93 in 5 samples; sample 5 none (missed) | duty | schematic |
| duty_800m | 48 to 52 % | 49.31 to 50.38, 6 samples | 49.65 to 50.35, 6 samples | 49.49 to 49.91 in 6 post logs; sample 5's run fails (missed) | duty | schematic |
| static_phase | at most 100 ps | 216.5 (missed), worst of 5; sample 1 none | 119.1 (missed), worst of 3; samples 1, 4, 5 none | 224.7 (missed), worst of 4; samples 1, 4 none | offset | schematic |
| bandwidth_min | at least 1.5 MHz | 1.667, worst of 2 | 1.693, worst of 2 | 1.721, worst of 2 | model | model |
| bandwidth_max | at most 2.5 MHz | 2.206, worst of 2 | 2.168, worst of 2 | 2.29, worst of 2 | model | model |
| phase_margin | at least 45 deg | 61.12 | 61.06 | 61.32 | model | model |
| lock_time | at most 30 us | 26.72 | 26.74 | 28.34 | model | model |
| jitter | at most 12 ps | 30.48 (missed) | 33.62 (missed) | 35.25 (missed) | model | model |
| lock_typical | at most 150 ps | 9.149 |  |  | loop | schematic |
| lock | at most 150 ps | 9.149 | 25.66 | 36.76 | loop | schematic |
| model_agreement | at most 20 % | 14.22 | 11.97 | 17.01 | loop | schematic |
| logic_cases | at least 10 | 32 |  |  | logic | RTL |
| logic_failures | at most 0 | 0 |  |  | logic | RTL |
| logic_reset | at most 0 | 0 |  |  | logic | RTL |
| flow_violations | at most 0 | not run |  |  | flow |  |
| flow_setup | at least 0 ns | not run |  |  | flow |  |
| flow_hold | at least 0 ns | not run |  |  | flow |  |
| crossing_ripple_hot | at most 40 uV | 23.62 |  |  | crossings | configured |
| crossing_ripple_slow_low | at most 40 uV | 23.48 |  |  | crossings | configured |
| crossing_preset_cold | at most 10 mV | 8.227 |  |  | crossings | configured |
| model_speed | at least 200 | 1957 | 1950 | 1980 | model | model |
| trim_residue | at most 4 % | 3.56 | 2.62 | 3 | model | model |
| fire_spacing | at most 20 ps | 2.678 |  |  | fire | schematic |
| fire_count | 4 to 4 | 4 |  |  | fire | schematic |
| divider_fast | at least 1 | 1 | 1 | 1 | divider | schematic |
| conv_linear | at most 25 ps | 7.98 |  |  | conv | schematic |
| conv_gain_up | 0.97 to 1.03 | 1 |  |  | conv | schematic |
| conv_gain_dn | 0.97 to 1.03 | 1.005 |  |  | conv | schematic |
| conv_gain_match | at most 2 % | 0.4546 |  |  | conv | schematic |
| transfer_share_margin | at least 0.3 ns | 0.8519 | 0.707 | 1.2 | transfer | schematic |
| transfer_trip_margin | at least 0.3 ns | 0.9409 | 0.6397 | 0.8567 | transfer | schematic |
| transfer_width | at most 50 ps | 27.86 | 44.13 | 23.49 | transfer | schematic |
| loop_step_range | at most 1 ns | 0.5083 | 0.507 | 0.5044 | loop | schematic |
| band_bias_ripple | at most 40 uV | 0.000255 | 0.0005428 | 0.0001923 | loop | schematic |
| loop_fire_count_min | at least 4 | 4 | 4 | 4 | loop | schematic |
| loop_fire_count_max | at most 4 | 4 | 4 | 4 | loop | schematic |
| loop_periods | at least 1 | 1 | 1 | 1 | loop | schematic |
| loop_charge_sign | at least 1 | 1 | 1 | 1 | loop | schematic |
| pump_window | at most 2 % | 0.2449 | 0.4423 | 0.2762 | pump | schematic |
| pump_mismatch | at most 5 % | 0.3366 | 0.5065 | 0.3966 | pump | schematic |
| bias_ir1 | at most 3 % | 0.479 | 2.875 | 2.76 | bias | schematic |
| preset_levels | at least 1 | 1 | 1 | 1 | bias | schematic |
| band_bias_supply_ripple | at most 40 uV | 12.02 | 10.76 | 17.13 | bias | schematic |
| band_holds_hot | at least 1 | 1 |  |  | drift | schematic |
| band_holds_cold | at least 1 | 1 |  |  | drift | schematic |
| vco_kvco_flat | at most 7 % | 6 | 9.7 (missed) | 8.2 (missed) | vco | schematic |
| dcc_reach_up | at least 100 ps | 140.8 | 158.5 | 103.5 | outbuf | schematic |
| dcc_reach_down | at least 100 ps | 184.3 | 210.2 | 134 | outbuf | schematic |
| dcc_decision | at most 150 ns | 32.2 | 35.78 | 38.02 | outbuf | schematic |
| dcc_chop | at least 1 | 1 | 1 | 1 | outbuf | schematic |
| outbuf_power | at most 1.5 mW | 1.1 |  |  | outbuf | schematic |

Rows bandwidth_min and bandwidth_max both read the model bench's figure bw_mhz, which the bench prints twice, for the lowest and the highest bandwidth of the reachable span, so each row holds both ends: 1.667 to 2.206 MHz at tt, 1.693 to 2.168 at ss and 1.721 to 2.290 at ff in the run above.

At ff the whole top's DC operating point fails while booster_fire's output is free, so the loop and inlock decks hold fire low, and vctrl and the filter zero at the preset, through bench switches for the first nanosecond (doc/notes/loop-ff-start.md). They hold the output buffer's inputs at the rails over that nanosecond too, because with them mid-rail the kit's xhigh_po admits a DC solution with the buffer's gate nodes at tens of volts, and every loop and inlock run stops with an error if a node of its starting point lies outside -0.5 to 2.5 V (doc/notes/outbuf-false-operating-point.md). The pump now keeps its bias while pump_en is low, so it works from its first pulse (doc/notes/cp-enable-biased.md): the in-lock runs above held 26, 61 and 93 ps of phase error over their window at tt, ss and ff, where the run of 12c2414 drifted to 201 to 335 ps while the pump's bias recovered.

`make loop-full` ran the whole transistor loop for 2 us from the 0.5 ns step at ss and ff (doc/runs/loop_full_ss.txt, loop_full_ff.txt, schematic cells of commit 1e37f30): lock 46.5 ps at ss and 20.5 ps at ff, with four firings and 15 or 13 VCO periods in each of the ten reference cycles counted, at 48.6 and 133.2 CPU minutes. `make crossings` ran every block's shortest bench at four crossings of process, supply, temperature and passive end (doc/runs/crossings.md).

The jitter row is an estimate from simulated sensitivities and device noise (`model/noise.py`), not a random jitter read from any run. `doc/plots/tuning.png` shows the band map, `doc/plots/lock.png` the tt lock transient and `doc/plots/phase_noise.png` the phase noise by source.


## Tools

The project needs ngspice 45 with KLU and XSPICE, the sky130A PDK under `$PDK_ROOT`, OpenVAF, Verilator 5 and Icarus Verilog (the logic bench and the model's co-simulation), Python 3.11 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/oshspur.toml` runs every bench at every corner and judges each figure against the locked limits in `signoff/oshspur.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the list of open items, `signoff/pending`.

## Set-up and use

On a fresh machine, these two commands do all the set-up:

```
make loop       # main job: the whole transistor loop at tt, printing its lock figures (about 25 CPU minutes)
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
| `make loop-full` | Whole transistor loop from a 0.5 ns step at ss and ff, recorded in doc/runs/ |
| `make fire-corners`, `make conv-corners`, `make transfer-corners` | Block benches at the corners that CI leaves out, recorded in doc/runs/ |
| `make crossings` | `signoff run crossings/crossings.toml`: each block's shortest bench at slow and cold, fast and hot at 1.71 V, and both opposite passive ends, recorded in doc/runs/crossings.txt |
| `make results-table` | The results table below, written from the sign-off run in build/signoff/oshspur |
| `python3 tools/vco_bandmaps.py` | The band maps of tests/cases, generated from the vco bench at tt, ss and ff |
| `make noise-budget` | Noise budget at every corner and doc/plots/phase_noise.png |
| `make tables`, `make plots` | Sizing tables, tuning and lock plots |

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the analog top |
| rtl/, tb/ | pll_ctrl and its Verilator and Icarus benches |
| model/ | Verilog-A ring and filter, model deck builder, linear loop and noise budget |
| benches/ | ngspice decks and bench scripts |
| oshspur/ | The ngspice runner and the measurement code that the benches and the model share |
| tools/ | Sizing tables, netlist check, CPU table, results table, band maps, crossings bench, plots |
| crossings/ | The crossing configuration, run by `make crossings` outside CI |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design review table, block notes, design notes, runs and plots |
| tests/ | pytest tests, tests/cases/ (inputs the project writes) and tests/faults/ (planted faults) |

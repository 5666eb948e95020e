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

The table holds every row of the specification and of the project at every corner it is judged at, from `signoff run signoff/oshspur.toml` in `.ci/run` on a clean clone of commit 12c2414 (written by `tools/results_table.py` from the run's values.csv, with the rows that have mismatch samples filled in from each sample's log, because values.csv leaves out a row with a failed sample). Figures are from the schematic (hand-written cells with estimated wire loads) or from the behavioural model fitted to it in the same run. Nothing is from an extracted layout yet. Where a row has mismatch samples, the worst sample is given. A row marked missed stands on `signoff/pending` with its reason. The commits after 12c2414 start the model's filter sweep at 10 kHz (doc/model.md) and change documents. A rerun of the model bench at each corner with that sweep printed the same figures.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 444.1 | 399.7 | 500.1 | vco | schematic |
| range_high | at least 800 MHz | 1269 | 1031 | 1521 | vco | schematic |
| band_overlap | at least 40 % | 72.2 | 72.5 | 74.5 | vco | schematic |
| spur_50m | at most -35 dBc | -63.49 | -66.41 | -60.86 | inlock | schematic |
| spur_200m | at most -35 dBc | -73.64 | -74.48 | -59.85 | inlock | schematic |
| spur_50m_stretch | at most -40 dBc (stretch) | -63.49 | -66.41 | -60.86 | inlock | schematic |
| spur_200m_stretch | at most -40 dBc (stretch) | -73.64 | -74.48 | -59.85 | inlock | schematic |
| power | at most 14 mW | 5.488 |  |  | inlock | schematic |
| duty_600m | 48 to 52 % | 49.76 to 50.08, 6 samples | 49.65 to 50.40, 6 samples | 49.75 to 49.97, 5 samples, 1 without a figure (missed) | duty | schematic |
| duty_800m | 48 to 52 % | 49.38 to 50.40, 6 samples | 49.64 to 50.37, 6 samples | 49.48 to 49.83, 5 samples, 1 without a figure (missed) | duty | schematic |
| static_phase | at most 100 ps | 93.53, worst of 5, 1 without a figure (missed) | 48.09, worst of 4, 2 without a figure (missed) | 103.4 (missed), worst of 4, 2 without a figure | offset | schematic |
| bandwidth_min | at least 1.5 MHz | 1.661 | 1.688 | 2.279 | model | model |
| bandwidth_max | at most 2.5 MHz | 1.661 | 1.688 | 2.279 | model | model |
| phase_margin | at least 45 deg | 61.15 | 61.09 | 61.35 | model | model |
| lock_time | at most 30 us | 26.72 | 26.74 | 28.34 | model | model |
| jitter | at most 12 ps | 30.53 (missed) | 33.67 (missed) | 35.33 (missed) | model | model |
| lock_typical | at most 150 ps | 28.64 |  |  | loop | schematic |
| lock | at most 150 ps | 28.64 | 14.97 | 40.5 | loop | schematic |
| model_agreement | at most 20 % | 13.61 | 6.96 | 7.64 | loop | schematic |
| logic_cases | at least 10 | 32 |  |  | logic | RTL |
| logic_failures | at most 0 | 0 |  |  | logic | RTL |
| logic_reset | at most 0 | 0 |  |  | logic | RTL |
| flow_violations | at most 0 | not built |  |  | flow |  |
| flow_setup | at least 0 ns | not built |  |  | flow |  |
| flow_hold | at least 0 ns | not built |  |  | flow |  |
| crossing_ripple_hot | at most 40 uV | 23.62 |  |  | crossings | configured |
| crossing_ripple_slow_low | at most 40 uV | 23.48 |  |  | crossings | configured |
| crossing_preset_cold | at most 10 mV | 8.227 |  |  | crossings | configured |
| model_speed | at least 200 | 1468 | 1411 | 1543 | model | model |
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
| transfer_width | at most 50 ps | 29.31 | 45.45 | 25.35 | transfer | schematic |
| loop_step_range | at most 1 ns | 0.5131 | 0.5156 | 0.5173 | loop | schematic |
| band_bias_ripple | at most 40 uV | 0.0001812 | 0.0006161 | 0.0003766 | loop | schematic |
| loop_fire_count_min | at least 4 | 4 | 4 | 4 | loop | schematic |
| loop_fire_count_max | at most 4 | 4 | 4 | 4 | loop | schematic |
| loop_periods | at least 1 | 1 | 1 | 1 | loop | schematic |
| loop_charge_sign | at least 1 | 1 | 1 | 1 | loop | schematic |
| pump_window | at most 2 % | 0.2449 | 0.442 | 0.2762 | pump | schematic |
| pump_mismatch | at most 5 % | 0.3372 | 0.5293 | 0.3966 | pump | schematic |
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

Rows bandwidth_min and bandwidth_max both read the model bench's figure bw_mhz, which the bench prints twice, for the lowest and the highest bandwidth of the reachable span, so each row holds both ends. In the sign-off run of 12c2414 the ends were 1.661 to 2.199 MHz at tt, 1.688 to 2.161 at ss and 1.712 to 2.279 at ff (bw_low_mhz and bw_high_mhz; that run printed bw_mhz once, as the end nearer its limit).

At ff the whole top's DC operating point fails while booster_fire's output is free, so the loop and inlock decks hold fire low, and vctrl and the filter zero at the preset, through bench switches for the first nanosecond (doc/notes/loop-ff-start.md). The in-lock runs start within 20 ps of lock but drift to 201 to 335 ps of phase error over their window, because the pump's bias takes 150 to 300 ns to recover after pump_en (pump_enable_start on signoff/pending). The spur figures take that slow wander off with a fitted polynomial.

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

| Target | What it does |
|---|---|
| `make build` | Python packages, the model's Verilog-A and co-simulated logic, and the operating point of the top and the pump at tt, ss and ff |
| `make pytest` | Tests of the measurement, model, noise and bench code |
| `make vco` | Band map at tt, ss and ff |
| `make logic` | Verilator bench of pll_ctrl and the Icarus reset test |
| `make inlock` | In-lock run of the whole transistor top at tt, ss and ff (spurs and power) |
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

# oshspur

oshspur is the clock PLL of a DRAM interface on SKY130. It multiplies a 50 MHz reference by N = 12 to 16 and delivers 600 to 800 MHz, in 50 MHz steps, to strobe logic that uses both clock edges. The loop is an integer-N charge-pump PLL with a spur-frequency booster between the phase detector and the pump. The booster samples each detector pulse width on a MIM capacitor (time-to-voltage) and replays it four times per reference cycle (voltage-to-time), each firing driving a quarter of the pump current. The firings fall N/4 VCO periods apart, using a tap on the divider's count for whole periods and the ring's quadrature phases for quarter periods, so the pump ripple moves from 50 MHz to 200 MHz for every N.

Every analog block is a hand-written transistor netlist on the sky130A PDK (cells/), sized from gm/ID and delay tables made from the kit's models by `tools/tables.py`.

## Block diagram

```
            +------+  up,dn  +------------------+ up4,dn4 +----+  vctrl  +-----+ ph0..ph7
ref 50M --->| pfd  |-------->| booster_conv     |-------->| cp |----+--->| vco |---+----> outbuf --> clk_out
            +------+         | tvc -> vtc       |         +----+    |    +-----+   |
               ^ fb          +------------------+                  lpf      ^ band |
               |                   ^ fire                                   |      |
               |             +------------------+  ph0 ph2 ph4 ph6          |      |
               |             | booster_fire     |<-----------------------------------+
               |             +------------------+                           |      |
               |                   ^ cnt[3:0]                               |      |
               +------------ fbdiv (TSPC counter 0..N-1) <-------------------------+
                                                                 bias: reference currents, band bias, presets
```

| Cell | Function |
|---|---|
| bias | Resistor-defined current reference, filtered band bias for the ring, filter preset levels |
| pfd | Three-state NAND detector with a reset delay of about 200 ps |
| booster_conv | Time-to-voltage converters with sampling and hold MIM capacitors, voltage-to-time converter with a shared reference ramp and comparator |
| booster_fire | Four firings per feedback cycle from the divider count, retimed on the selected quadrature phase |
| cp | Current-steering pump, 24 uA (6 uA per firing in booster mode), unity-gain buffer on the idle switch nodes |
| lpf | R1 = 26 kohm, C1 = 30 pF, C2 = 1.25 pF, preset switches |
| vco | Four-stage pseudo-differential ring, 16 bands, CMOS level restore on eight phases |
| fbdiv | TSPC synchronous counter, terminal count decoded a cycle early |
| outbuf | CMOS output buffer with switched-load duty corrector and its comparator |

The analog top `cells/pll.spice` instantiates the cells with estimated wire loads on every net between them.

## Results

Every figure below comes from the schematic (hand-written cells with estimated wire loads), not from an extracted layout. The transistor loop figures come from `python3 benches/loop.py --corner C --stop 2e-6`, the same script that the sign-off bench `loop` runs. The others come from `signoff sim signoff/oshspur.toml BENCH --corner C`. `bash .ci/run` reruns them all with `signoff run`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lock on transistors, lock_error_ps | at most 150 ps | 26.0 | 50.6 | 22.6 | loop |
| Largest phase error of the loop run, ns | at most 1.0 | 0.511 | 0.512 | 0.511 | loop |
| Lowest frequency of the bands, MHz | at most 600 | 383.0 | 333.8 | 444.9 | vco |
| Highest frequency of the bands, MHz | at least 800 | 1134.2 | 915.8 | 1363.2 | vco |
| Least overlap of adjacent bands, % | at least 40 | 69.0 | 77.8 | 64.8 | vco |
| Firing spacing error, N = 12 to 16, ps | at most 20 | 2.7 | 4.4 | 2.7 | fire |
| Firings per feedback cycle | 4 | 4 | 4 | 4 | fire |
| Divider counts N = 12 and 16 at 1.1 GHz | 1 | 1 | 1 | 1 | divider |
| Converter linearity, 0.2 to 1.3 ns, ps | at most 25 | 1.5 | 2.4 | 1.7 | conv |
| 50 MHz ripple on the band bias, 20 mV on the supply, uV | at most 40 | 28.5 | 20.3 | 35.5 | bias |
| 50 MHz ripple on the band bias in the loop, ideal supply, uV | at most 40 | 0.001 | 0.001 | 0.004 | loop |
| Band chosen cold holds hot | 1 | 1 | | | drift |
| Band chosen hot holds cold | 1 | 0 (missed) | | | drift |

The fire, conv and drift rows are judged at tt in CI. The ss and ff figures of fire and conv are recorded runs (`make fire-corners`, `make conv-corners`, kept in doc/runs/). The drift deck sets its own temperature and supply extremes at typical process.

Other measured figures, for information: Kvco of band 6 at tt is 162 MHz/V (Kvco/f 0.24 per volt), the pump gives 23.9 uA up and 23.9 uA down at mid window, the converters' gains are 1.010 (up) and 1.014 (dn) at tt, and the whole top draws 4.5 mW at tt in the loop run (4.3 mW at ss, 4.8 mW at ff). The band map is plotted in doc/plots/tuning.png and the tt lock transient in doc/plots/lock.png.

Everything else of the specification is open and listed in `signoff/pending`: the in-lock bench (spurs and power), the duty and offset benches, the behavioural model and noise budget, the control logic and its flow, the drawn booster and the planted faults.

## Tools

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/oshspur.toml` runs every bench at every corner and judges each figure against the locked limits in `signoff/oshspur.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the list of open items, `signoff/pending`.

## Set-up and use

On a fresh machine, these two commands do all the set-up:

```
make loop       # main job: the whole transistor loop at tt, printing its lock figures (about 50 minutes)
bash .ci/run    # the tests: netlist check, pytest, then signoff run on signoff/oshspur.toml
```

Other targets: `make vco` (band map at tt, ss and ff), `make fire-corners` and `make conv-corners` (recorded runs outside CI), `make tables` (sizing tables), `make plots`.

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the analog top |
| benches/ | ngspice decks and bench scripts |
| oshspur/ | Measurement code used by the benches |
| tools/ | Sizing tables, netlist check, plots |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design review table, design notes, sizing tables, plots |
| tests/ | pytest tests of the measurement code, with tests/cases/ |

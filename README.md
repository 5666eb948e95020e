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

RESULTS_TABLE

## Tools

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/oshspur.toml` runs every bench at every corner and judges each figure against the locked limits in `signoff/oshspur.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the list of open items, `signoff/pending`.

## Set-up and use

On a fresh machine, these two commands do all the set-up:

```
make loop       # main job: the whole transistor loop at tt, printing its lock figures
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

# Measurement code

The benches print their own figures, but the waveform and table arithmetic behind them lives in one Python package, `oshspur`, so that every bench measures an edge, a frequency or a band overlap the same way. It needs numpy only. The functions take arrays or file paths and raise `ValueError` on input that is empty, non-finite, unsorted or garbled, so a broken run can never print a figure.

## Functions

| Function | Returns |
|---|---|
| `read_wrdata(path)` | dict of vector name to array from an ngspice `wrdata` file, first column the scale |
| `read_table(path, columns)` | dict of the named columns from a comma or whitespace separated table |
| `crossings(time, value, level, edge)` | interpolated times of `rise` or `fall` crossings of `level` |
| `frequency(time, value, level, skip=2)` | mean frequency (Hz) over the rising crossings after the first `skip` |
| `phase_errors(ref_edges, fb_edges)` | nearest fb edge minus each ref edge (s), positive when fb lags |
| `lock_error(ref_edges, fb_edges, cycles=16)` | largest absolute phase error (s) over the last `cycles` ref edges |
| `ripple_pp(time, value, t_from)` | peak-to-peak of `value` from `t_from` on |
| `band_overlap(table)` | least overlap (%) of adjacent bands and the pair that has it |
| `tuning_range(table)` | lowest and highest frequency (MHz) over every band |
| `kvco(points)` | least-squares slope of one band (MHz/V) |

A band table maps the band number to a list of `(vctrl, f_mhz)` points.

## Rules

- The `wrdata` file must be written with `set wr_singlescale` and `set wr_vecnames`. A file without names, with a repeated name or with a row of the wrong width is refused. Several plots appended to one file are refused too, because the second header reads as text.
- A sample exactly at the threshold counts as above it, so a waveform that only touches the level gives no edge.
- `lock_error` takes the reference period as the median ref edge spacing. Each of the last `cycles` ref edges must have a feedback edge within half a period, and exactly `cycles` feedback edges must fall in that window. A loop that lost its feedback, or whose feedback runs at another rate, fails instead of reading as locked.
- A run can end between the last ref edge and its lagging feedback edge. Only that final edge is dropped when no feedback edge follows it.
- `band_overlap` takes each band's range as the span of its points and considers the pairs (b, b + 1) in which at least one band reaches into 600 to 800 MHz. The overlap is `(min(top) - max(bottom)) / min(span) * 100`, negative for a gap. The bench must pass only points inside the pump window (0.35 V to vdd - 0.35 V).

## Plots

Two scripts in tools/ draw the figures for the datasheet. Both exit with a message and write nothing when an input is missing.

| Script | Input | Output |
|---|---|---|
| `plot_tuning.py` | `tests/cases/vco_bandmap_<corner>.csv` (columns band, vctrl, f_mhz) for tt, ss and ff | `doc/plots/tuning.png`, one panel per corner with the 600 and 800 MHz lines |
| `plot_lock.py` | a loop run's `wrdata` file with time, vctrl, ref and fb | `doc/plots/lock.png`, vctrl above and the phase error per ref cycle below |

`plot_lock.py` also prints `lock_error_ps` over the last 16 reference cycles, or says that the loop is not locked. Vector names are set by `--ref`, `--fb` and `--vctrl`, given as the bare node or as `v(node)`. The title must name the run and say that it comes from the schematic (`--title`).

## Bench modules

Each bench that measures more than edges and bands keeps its arithmetic in a module of its own, with its tests in `tests/test_<module>.py`.

| Module | Used by | Main functions |
|---|---|---|
| `oshspur.tuning` | `vco` | `kvco_over_f`, `band_kvco`, `kvco_spread` (largest deviation of Kvco/f from mid window over the window), `target_band` |
| `oshspur.pump` | `pump`, `bias` | `window_deviation_pct`, `mismatch_pct`, `gain_steps_pct`, `product_error_pct` (bias current times R1 against design) |
| `oshspur.offset` | `offset` | `cycle_bounds`, `cycle_charges`, `zero_offset` (the reference offset of zero net charge), `worst` |
| `oshspur.transfer` | `transfer` | `high_time`, `pulse_near`, `cycles`, `figures` (share and trip margins, firing width against the detector's) |
| `oshspur.spur` | `inlock` | `edge_grid`, `timing_tones`, `timing_spurs_dbc` (spurs from the edge times of both edges), `ripple_spur_dbc` (the cross-check from vctrl ripple and Kvco) |
| `oshspur.duty` | `duty` | `duty_cycle`, `chopped_mean` (rounded half up, as the logic does), `read_windows`, `read_search` |
| `oshspur.logicbench` | `logic` | `figures` (the counts that the Verilator and Icarus runs print) |

The model's fitting and loop arithmetic is in `model/fit.py` and `model/linear.py`, and the noise budget in `model/noise.py`, each with its own tests.

## Tests

`python3 -m pytest -q` runs every test in tests/. In tests/test_measure.py every function of `oshspur.measure` is checked against a signal with a known answer (a 700 MHz sine within 0.1 %, rise and fall times of a pulse train that differ from each other, a feedback train lagging by +120 ps), with the worst value placed first and last wherever a function picks a worst, and with missing and garbled inputs that must fail. Each of the following mutations of the code was applied to a copy and made at least one test fail: swapped edge, swapped phase sign, frequency off by one edge, worst value skipped at either end, first or last pair only in `band_overlap`, wider span as divisor, and either feedback check of `lock_error` removed.

# Whole transistor loop at ss and ff

`make loop-full` runs benches/loop.py with `--full --no-model` at ss and ff: the whole transistor top from its ring-only preset, released with a 0.5 ns phase error and run for 2 us. The corners are separate targets (loop-full-ss and loop-full-ff), so `make -j2 loop-full` runs both at once. booster_conv is simulated from its extraction (build/extracted/booster_conv.spice, capacitance only, written by `signoff extract signoff/booster_conv.toml booster_conv`), as in sign-off. The bench takes it with `--cell booster_conv=FILE`, and the record lists the netlist of every cell at its top. Every other cell is its hand-written schematic with wire estimates.

Each record (doc/runs/loop_full_ss.txt, loop_full_ff.txt) starts with the commit and the command, and ends with the bench's exit status. doc/runs/loop_full_ss_schematic.txt is a hand run at ss with booster_conv's schematic, which carries no wire estimates, made to separate the extraction's share of what moved.

## Runs of 20441da

| Figure | ss, 1e37f30 | ss, schematic | ss, extracted | ff, 1e37f30 | ff, extracted |
|---|---|---|---|---|---|
| lock_error_ps (row lock, at most 150) | 46.5 | 41.9 | 56.9 | 20.5 | 11.9 |
| first_error_ps | -511.8 | -510.4 | -510.4 | -509.8 | -510.4 |
| cycles_mean_error_ps | -281.7 | -325.1 | -321.6 | -237.2 | -268.5 |
| filter_charge_fc | -71.4 | -89.0 | -89.1 | -69.9 | -64.8 |
| vctrl_end (V) | 0.9014 | 0.9015 | 0.9011 | 0.8709 | 0.8727 |
| loop_power_mw | 5.47 | 5.58 | 5.62 | 5.93 | 6.12 |
| preset_vctrl (V) | 0.9013 | 0.9013 | 0.9013 | 0.8711 | 0.8727 |
| kvco_mhz_per_v | 172.7 | 172.6 | 172.6 | 192.8 | 198.5 |
| fire and period counts | 4, 15 | 4, 15 | 4, 15 | 4, 13 | 4, 13 |
| cpu_minutes | 48.6 | 19.3 | 19.1 | 133.2 | 30.2 |

The columns of 1e37f30 are the earlier records, on the schematic cells of that commit. The schematic column at ss was run on commit e86c6d9, whose cells are those of 20441da. Every figure is from the schematic cells, with booster_conv from its extraction where the column says so.

Both corners lock, with 4 firings in every feedback cycle and the right period count. What moved:

- At ss the lock error went from 46.5 to 56.9 ps. The cells changed since 1e37f30 moved it to 41.9 ps on booster_conv's schematic, and the extraction adds 15 ps. The error at the end of both ss runs is a steady offset that still grows by 0.06 (extracted) to 0.18 ps (schematic) a cycle (-40.7 and -56.6 ps mean over the last 16 cycles), so the figure at 2 us is not the final static error.
- At ff the lock error fell from 20.5 to 11.9 ps.
- The mean error of the ten cycles after the release and the filter charge at ss grew by 43 ps and 18 fC with the cells changed since 1e37f30, and the extraction moves neither.
- The loop power rose by 0.15 to 0.2 mW, 0.04 mW of it at ss from the extraction.
- The CPU fell to 19.1 and 30.2 minutes. The earlier ff run shared the machine with other simulations, and the ring preset and the release of the whole-top decks have changed since. We did not separate these from the machine's own speed.

Sign-off judges row lock at ss and ff on the settling run with the fitted ring (10.16 and 16.89 ps in the clean-clone run of 69fd27c). The whole transistor loop reads 56.9 ps at ss, more than that run, and still within the 150 ps limit.

## Runs of 726d689, with the detector's held-back reset

The records doc/runs/loop_full_ss.txt and loop_full_ff.txt now hold these runs. The detector's reset is held back until both outputs have risen (doc/notes/pfd-reset-delay.md), which narrows the loop about 2.5 times.

| Figure | ss, 20441da | ss, 726d689 | ff, 20441da | ff, 726d689 |
|---|---|---|---|---|
| lock_error_ps (row lock, at most 150) | 56.9 | 63.3 | 11.9 | 6.0 |
| first_error_ps | -510.4 | -510.4 | -510.4 | -510.4 |
| cycles_mean_error_ps | -321.6 | -353.8 | -268.5 | -282.2 |
| filter_charge_fc | -89.1 | -76.8 | -64.8 | -61.2 |
| vctrl_end (V) | 0.9011 | 0.9013 | 0.8727 | 0.8727 |
| loop_power_mw | 5.62 | 5.63 | 6.12 | 6.13 |
| fire and period counts | 4, 15 | 4, 15 | 4, 13 | 4, 13 |
| cpu_minutes | 19.1 | 17.1 | 30.2 | 29.5 |

Both corners lock with 4 firings in every feedback cycle and the right period count. The slower loop leaves more of the step in the ten cycles after the release (mean error 32 and 14 ps larger) and at ss a larger error at 2 us. At ff the error at 2 us halves.

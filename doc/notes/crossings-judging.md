# crossings: judged by signoff

The first crossing runs were judged by tools/crossings.py itself. It read the limits from signoff/oshspur.toml, took the worst printed value and held the detector and the filter to checks of its own, so the project carried a second judge beside signoff. Its first version also missed rows: it ran the pump's deck (benches/cp.sp), whose figures belong to no row, in place of the pump bench, and the bias deck alone, which prints neither ir1_err_pct nor preset_inside.

The crossings are now the corners of a configuration of their own, crossings/crossings.toml, which `make crossings` runs with `signoff run`. It lies outside signoff/ so CI does not run it. The locked corners are tt, ss and ff, so it cannot include the locked file. It copies the rows of each block's bench with the specification's limits, and a test holds the copies equal to the locked file and signoff/oshspur.toml. The detector and filter checks became rows of this file, printed by their benches:

| Row | Figure | Limit |
|---|---|---|
| pfd_widths | widths measured by benches/pfd.sp | 14 |
| pfd_slope | least-squares slope of up minus dn width over -1 to +1 ns of offset | 0.9 to 1.1 |
| lpf_preset | preset_error_mv of benches/preset.sp | at most 10 mV |

The bias bench took ibn0 times R1 at the crossing's temperature alone, because it set the second temperature's xhigh_po factor from the locked corner's resistor end. It now reads the temperature and the resistor end that signoff passes for any corner outside tt, ss and ff, and takes the other end of the temperature range too, as it does at the corners.

tools/crossings.py keeps only the runner behind the CI bench crossings, which prints the figures of the bias and preset benches at three crossings for rows crossing_ripple_hot, crossing_ripple_slow_low and crossing_preset_cold. It reads the crossings and benches from crossings/crossings.toml. Its deck runs still called tools/sim.py after that script was renamed tools/simrun.py, so the preset runs of that bench could not start. They now call tools/simrun.py.

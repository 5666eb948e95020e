# noise: device contributions kept at one frequency only

The first stage-device deck ran `noise v(out) vin dec 10 100 1e10` and wrote only `onoise_spectrum`, so the white and flicker parts of each device could not be told apart. With a summary interval of 10000 points ngspice kept the per-device vectors (`onoise.m.<device>...` and their `.1overf` and `.id` parts) at the summary points alone, and the noise plot held a single point at 100 Hz. Read as a flat spectrum, that point put the ring's current feed at 3.8 ns rms.

The sweep is now `dec 5 100 1e10 1`, a summary at every point, and the raw file holds all 41 points of every device. The batch log stays short. `_split` in model/noise.py fails when a device lacks its total or its flicker vector, so a sweep that loses them again cannot pass quietly.

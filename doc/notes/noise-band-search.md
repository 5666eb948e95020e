# noise: preset band no longer holds the target

After the ring's rework the loop bench's preset bands (6 at tt, 12 at ss, 3 at ff) no longer hold N x 50 MHz inside the pump's window. At ss band 12 ran at 770 MHz with vctrl clipped to 0.2 V, against a target of 750 MHz, and the secant search divided by zero after two clipped steps.

The search in model/noise.py now starts from the preset band at mid-window and moves the band in proportion to the ring current (8 + band units). A secant search on vctrl follows, and the band is stepped by one whenever vctrl would leave 0.35 V to vdd - 0.35 V. It fails with the list of tried points after eight runs. With the reworked ring it settled on band 4 at tt, 9 at ss and 1 at ff. The SETUP table of benches/loop.py still names the old bands.

# vco: band 0 missed at the low end of the window

With a fixed run of 14 ns the point band 0, vctrl = 0.35 V returned no frequency. The ring was running at 386 MHz and needs about 2.5 ns to start, so the sixth rising edge never came.

The run length is now set from the frequency of the slower point measured before it (3 ns plus nine periods), and the first point of each band starts from the first point of the band below. The post script rejects any point that reads zero.

Run: `benches/vco.sp` at tt with the fixed run length, and `build/vco/dev/quick0.sp` for the single point.

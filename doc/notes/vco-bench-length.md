# vco: run length of the band map, and lost state in the drift deck

With a fixed run of 14 ns the point band 0, vctrl = 0.35 V returned no frequency. The ring was running at 386 MHz and needs about 2.5 ns to start, so the sixth rising edge never came. Each point's run length and step now follow the frequency of the slower point before it (3 ns plus nine periods, 60 steps a period), and the post script rejects any point that reads zero.

The first drift deck kept its search state (band, vctrl, last frequency) in vectors updated after each `tran`. In an ngspice .control block such a vector belongs to that run's plot, and the next run's plot no longer sees it, so the band search ran through all sixteen bands and the vctrl trim never moved. Both decks now switch to the const plot, copy the period from the run's plot (`{$run_plot}.period`) and destroy that plot before any state is updated. The band map was not affected, because it only read its step from the plot that had just been made, and its frequencies were unchanged to 0.1 MHz after the change.

Runs: `benches/vco.sp` and `benches/vco_drift.sp` at tt, before and after the change.

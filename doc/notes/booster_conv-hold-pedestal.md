# booster_conv: common pedestal on the steering inputs

To keep a comparator offset from swallowing a short replay, we ended both steering inputs through a stretch cell (0.2 um long devices) in place of the first two input inverters. The up and dn converters then charge about 0.12 ns longer than the detector pulse at tt, so both hold levels sit that far above the reference level (conv bench intercept 136 ps against 12 ps without it).

With the 8/0.3 comparator pair the conv rows held at tt, but the transfer bench at tt (`signoff sim -j 1 signoff/oshspur.toml transfer --corner tt`) read a width error of 118 ps (limit 50) and a trip margin of 0.33 ns (limit 0.3, 0.94 before). The longer hold levels push the last trip towards the next Ch reset, and a 1 ns up cycle replayed 117 ps short. The pedestal was taken out.

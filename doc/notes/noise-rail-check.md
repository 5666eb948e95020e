# noise: rail check read 0.85 at ff

The first form of the rail check took Kvco from the last two search runs. At ff those were 13 mV apart (0.855 and 0.868 V in band 1), about 2 MHz apart in frequency, and each frequency is read to about 0.02 % from 30 ns at 50 steps a cycle. Kvco was then several percent off, and the ratio of the kick sensitivity to Kvco over the rail current's slope read 0.85 against 1.04 at tt and 0.99 at ss. The rail kicks themselves had settled within two edges.

The check now takes the two runs in the band that lie furthest apart (at least 20 mV, 0.855 and 0.945 V at ff) and sweeps the held rail between the same two voltages. It read 1.00 at ff in the next run.

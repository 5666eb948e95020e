# noise: jitter row missed, set by the ring's current feed

The estimate misses the 12 ps row at every corner. Almost all of it comes from the current noise of the devices that form the ring's unit current, which the band DAC multiplies into the ring rail. The ring stages themselves stay near the 8 ps budgeted for the oscillator. Figures from `python3 model/noise.py --corner C` with the nominal loop values, schematic cells.

- First ring (fixed 32 uA mirror, correction through a 0.88 V xhigh_po reference), tt, band 6: 115.6 ps in total, 115.4 ps from the current feed and 6.6 ps from the stages. The free-running ring read -71.7 dBc/Hz at 1 MHz. The temperature correction passed the noise of its 8 uA reference through the reference resistor into the unit node with gain (XMNG 85 ps, XMPGM 39 ps, XMPG 38 ps), and the fixed mirror XMNF gave 46 ps. This run counted transistor noise only. Resistor and well-diode noise was added later and moved the reworked ring's tt figure by 0.2 ps.
- Reworked ring (native followers for the fixed and tuning parts, unit diode 9:2 into each DAC unit): tt 31.8 ps (feed 31.2, stages 5.9), ss 37.3 ps (feed 36.7, stages 6.1), ff 39.5 ps (feed 38.6, stages 8.5). The largest parts are XMNFO (16 ps), XMPT (12 to 17 ps), XMNG (13 to 16 ps at ss and ff), XMNFS (10 to 12 ps) and XMPU (10 ps).

To meet the row the feed must fall to about 8 ps, a factor of about 20 in noise power. A filter on the mirror gates would need hundreds of pF at their 1/gm of a few kohm, and it cannot touch the channel noise of the devices on the unit node itself (XMNFO, XMPU). Source degeneration of the unit diode, the fixed and correction mirrors and the DAC legs (noise current towards 4kT/R), or a larger unit current with a smaller DAC weight, are the candidates. The fix belongs to the oscillator cell.

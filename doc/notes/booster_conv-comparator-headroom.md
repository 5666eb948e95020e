# booster_conv: comparator pair in triode at the ramp start

The reference comparator read "ramp above Vref" while the ramp sat at 0 V, so up4 and dn4 both pulsed for about 0.3 ns at the start of every firing. The debug run of a single 0.8 ns up pulse at tt (schematic) showed it.

The NMOS mirror load (W 1, L 0.3) needed 0.88 V of VGS at 30 uA. With the PMOS pair's gates near 0 V its tail sat at 1.04 V, which left the ramp-side input device 0.16 V of VSD, in triode. It then carried less than its share, so the mirror could not pull the output node low.

We widened the mirror to W 4 (VGS about 0.73 V). The same run then showed no pulse at the ramp start and the comparator tripped 0.46 ns after the ramp crossed Vref.

# loop: whole top at ff started off its preset

With the transient operating point bounded to 20 ns, the `loop` and `inlock` benches at ff stopped in their timing run: "the top gave 1 feedback edges in 60 ns with the pump off". The saved waves showed vctrl at 0.667 V where the preset was 0.873 V, and the ring at 486 MHz falling towards 440 MHz instead of the 650 MHz that the ring-only runs had found.

- The DC operating point of the whole top fails at ff (gmin and source stepping), so ngspice takes its transient operating point, and that one does not apply the `.ic` values on vctrl and the filter zero.
- A bench switch on vctrl and the zero alone kept vctrl at 0.873 V, but the ring still ran at about 490 MHz, because the slow nodes of the ring's feed had not settled in 20 ns.
- Operating points of the top with one block at a time left out (`op` only, ff): leaving out booster_conv or booster_fire lets true gmin stepping converge, leaving out outbuf or fbdiv does not. `.nodeset v(fire)=0` and a larger gmin (1e-11 to 1e-9) did not help.

Fix: the top deck holds vctrl and the zero at the preset and fire low through bench switches for the first 1 ns (`preset_hold` in benches/loop.py). The DC operating point then converges at ff, and the `.ic` values stand. The cause is booster_fire's output sitting mid-rail with the ring at its DC point, which leaves the fire stretch of booster_conv without a single solution. It is a property of the DC problem, not of the running circuit, and the netlist check still takes the bounded transient operating point there.

# Last firing against the next fb edge at N = 12

At N = 12 the fourth firing rises 10 VCO periods after the count edge and is held for two periods, so its falling edge lands one pipeline delay after the next fb edge. The fire bench at tt reports the falling edge 0.42 ns after the next fb edge (last_fire_margin_ns = -0.42), while its rising edge leads that fb edge by 2.53 ns (last_fire_lead_ns). The 1 ns requirement on the falling edge cannot be met while the pulse is two periods long and the firing times are fixed as they are.

The converters replay on the rising edge of fire, so the margin that decides whether a sample is clipped is the rising-edge lead less the replayed width (reset delay plus up to 1 ns of phase error) and the replay delay. This is not fixed in booster_fire. Either the pulse is shortened to one period, which moves the falling edge to about 1 ns before the next fb edge at 700 MHz and to less at 800 MHz, or the check is moved to the rising edge.

The check on the falling edge was replaced by the trip margin of the transfer bench (benches/transfer.py): the later comparator trip of the fourth firing must come 0.3 ns before the next hold reset. The falling edge of fire no longer matters there, because Ch is reset only after the next detector pulse ends.

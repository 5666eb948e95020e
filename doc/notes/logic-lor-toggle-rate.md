# logic: loss-of-reference toggle flipped every fourth cycle

The plan flips a toggle on each reference edge and samples it on fb. Worked by hand for the band search at ss with N = 16, band 0 runs near 350 MHz and fb near 22 MHz, close to half the reference rate. At exactly half the rate fb would sample the toggle at the same phase every cycle and see no change, so lor would be set after 64 fb cycles with the reference running. This case was found by analysis and was not simulated.

The toggle now flips every fourth reference cycle, so each level lasts 80 ns, longer than the slowest fb period that a search can reach (48 ns). Every level is then sampled at least once. In lock a change still arrives every 4 fb cycles, far from 64, and the refstop_tt case of the logic bench sees no false lor over 200 us of lock.

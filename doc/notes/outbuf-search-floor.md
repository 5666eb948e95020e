# outbuf: trimmed duty a step low

A binary search ends on the highest code that reads below 50 %. With an offset-free comparator the straight and chopped passes end on the same code, and the rounded mean keeps it. The first duty runs at tt therefore gave 49.4 % at both 600 and 800 MHz, and across six mismatch samples at three corners the worst was 48.5 % at 800 MHz (ss). That is more than the search's floor of one step (0.95 % at ss), the rest being the comparator's residual error.

The comparator's plus device is now 20 % wider than its minus device, which builds in an input offset of a fraction of a step. The two passes then end on either side of the 50 % point, and the mean rounded half up is the nearer code. The first nominal run after the change gave 49.7 % and 49.8 % at tt, but the ring cell had changed between the two runs, so the gain from the offset alone was not isolated. The figures of doc/outbuf.md are from the present cell.

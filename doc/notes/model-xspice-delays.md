# model: detector pulses 1 ns too long

The first behavioural loop settled with fb 55 ps behind the reference, although the fitted up and dn charges balance within 3 ps. Its detector pulses were 1.18 and 1.23 ns wide in lock in place of the fitted 180 ps. d_dff has output rise and fall delays of its own besides clk_delay and reset_delay, and they default to 1 ns, so every pulse was lengthened by the fall delay and the converter gain mismatch acted on 1 ns.

Every XSPICE model in model/behaviour.py now sets every delay it has. The loop then settles within 10 ps of zero.

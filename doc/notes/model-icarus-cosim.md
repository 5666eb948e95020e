# model: Icarus co-simulation stalls at time zero

With pll_ctrl loaded through d_cosim and `simulation="ivlng"`, ngspice never left the first time point, with no message. The same image ran 5 us in plain vvp in 30 ms. Wrapping each module of rtl/ alone showed that only pll_seq stalls, while a small counter with a package and vector ports ran normally through the same shim. The cause inside the shim was not found.

The model now builds pll_ctrl with Verilator through ngspice's vlnggen script (`make model`), which runs the same deck in about 20 s of CPU for 25 us. Icarus stays the simulator of the logic's own reset test.

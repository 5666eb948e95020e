# Analog top: operating point at ff

The operating point of the analog top at ff (1.89 V, -40 C) printed `Error: 9.57412e+239, 2 out of range for ^` in the body of an xhigh_po resistor of the output buffer's averaging filter, then failed dynamic gmin stepping and converged only by true gmin stepping. At the operating point the ring sits at its metastable midpoint, so every buffer behind it is biased in its high-gain region, and the plain Newton start from zero threw a node far enough to overflow the resistor's voltage-coefficient expression. Any bench that treats an ngspice error line as a failed run (ours and the sign-off tool's do) would void the run.

The fix is `.option noopiter`, which starts the operating point at gmin stepping and skips the plain Newton attempt. `tools/check_netlist.py` (run by `make build`) now also fails when any node of the operating point lies more than 0.3 V outside the rails, which is how a false solution of the kit's resistor model shows.

Run: `python3 tools/check_netlist.py --corner ff`, before and after the option.

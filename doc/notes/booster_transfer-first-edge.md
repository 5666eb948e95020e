# Transfer bench: reference placed one period off

The transfer bench places its reference edges from the expected feedback edges. With en released at 3 ns, the divider's first counting edge moved from ph0 edge 2 to edge 3 at 800 MHz and ss, so fb came one VCO period later than planned and the run at a planned +1 ns error measured -0.30 ns. en now rises 0.1 ns after ph0 edge 0, a whole period before the first counting edge at every rate, and the bench stops when a measured error is more than 0.1 ns from its plan.

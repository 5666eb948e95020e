# logic: outputs at zero before the first clock in Verilator

The first Verilator runs reported firing codes that did not follow N in the first few nanoseconds of every case, with n at 0. Verilator starts every flop at 0, so the reset synchronisers already held 0 when rst_n fell and their outputs gave no falling edge to the flops below them. Those flops took their reset values only at their first clock edge.

On silicon and in the four-state Icarus reset test an asynchronous reset acts on its level, and that test finds every output known while reset is held with the clocks stopped. The Verilator bench now starts rst_n high, drops it after one evaluation and leaves the outputs unjudged while rst_n is low.

# model: wide d_cosim ports read back garbled

rtl/pll_ctrl_cosim.sv packs the logic into one 40-bit input and one 52-bit output vector. Through the vlnggen shim, bits 32 to 51 of the output came back as copies of bits 0 to 19, so lock and cal_fail read high from reset. The shim moves each port in 32-bit words and does not handle the part above the first word.

The model uses its own wrapper, model/pll_ctrl_model.sv, whose ports are at most 8 bits wide (the CTRL write data goes in as three bytes). The bit order of the d_cosim instance is read from the inputs.h and outputs.h that vlnggen writes, because Verilator does not keep the declaration order of the ports.

The flat wrapper stayed in rtl/ unused after this and has since been removed, so that nothing that reads rtl/*.sv (the flow, a lint) picks it up.

// Flat vector wrapper of pll_ctrl for co-simulation in ngspice through d_cosim.
`timescale 1ns / 1ps

module pll_ctrl_cosim #(
  parameter int NI = 40,
  parameter int NO = 52
) (
  input  logic [NI-1:0] din,
  output logic [NO-1:0] dout
);

  // Read data is left out because vlnggen takes ports of up to 64 bits.
  pll_ctrl control (
    .ref_clk(din[0]), .fb(din[1]), .dutyc(din[2]), .rst_n(din[3]),
    .reg_clk(din[4]), .reg_write(din[5]), .reg_address(din[7:6]), .reg_write_data(din[39:8]),
    .reg_read_data(),
    .en(dout[0]), .pump_en(dout[1]), .preset(dout[2]), .preset_sel(dout[4:3]),
    .bypass(dout[5]), .quarter(dout[6]), .gain(dout[9:7]), .band(dout[13:10]), .n(dout[18:14]),
    .tap0(dout[22:19]), .tap1(dout[26:23]), .tap2(dout[30:27]), .tap3(dout[34:31]),
    .sel0(dout[36:35]), .sel1(dout[38:37]), .sel2(dout[40:39]), .sel3(dout[42:41]),
    .trim(dout[47:43]), .chop(dout[48]),
    .lock(dout[49]), .lor(dout[50]), .cal_fail(dout[51])
  );

endmodule

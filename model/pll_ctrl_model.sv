// Narrow-port wrapper of pll_ctrl for d_cosim, whose Verilator shim garbles ports wider than 32 bits.
`timescale 1ns / 1ps

module pll_ctrl_model (
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        dutyc,
  input  logic        rst_n,
  input  logic        reg_clk,
  input  logic        reg_write,
  input  logic [1:0]  reg_address,
  input  logic [7:0]  data_low,  // reg_write_data split in bytes, bits 31 to 24 tied low
  input  logic [7:0]  data_mid,
  input  logic [7:0]  data_high,

  output logic        pump_en,
  output logic        preset,
  output logic [1:0]  preset_sel,
  output logic        bypass,
  output logic        quarter,
  output logic [3:0]  gain,
  output logic [3:0]  band,
  output logic        lock,
  output logic        lor,
  output logic        cal_fail
);

  // UNUSED BY THE MODEL
  logic [31:0] read_data;
  logic        en, chop;
  logic [4:0]  n, trim;
  logic [3:0]  tap0, tap1, tap2, tap3;
  logic [1:0]  sel0, sel1, sel2, sel3;

  pll_ctrl control (
    .ref_clk(ref_clk), .fb(fb), .dutyc(dutyc), .rst_n(rst_n),
    .reg_clk(reg_clk), .reg_write(reg_write), .reg_address(reg_address), .reg_write_data({8'd0, data_high, data_mid, data_low}),
    .reg_read_data(read_data),
    .en(en), .pump_en(pump_en), .preset(preset), .preset_sel(preset_sel),
    .bypass(bypass), .quarter(quarter), .gain(gain), .band(band), .n(n),
    .tap0(tap0), .tap1(tap1), .tap2(tap2), .tap3(tap3),
    .sel0(sel0), .sel1(sel1), .sel2(sel2), .sel3(sel3),
    .trim(trim), .chop(chop),
    .lock(lock), .lor(lor), .cal_fail(cal_fail)
  );

endmodule

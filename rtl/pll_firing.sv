// Static firing taps and phase selects of the booster for a divide ratio N.
`timescale 1ns / 1ps
module pll_firing (
  input  logic [4:0] n,
  output logic [3:0] tap0, tap1, tap2, tap3,
  output logic [1:0] sel0, sel1, sel2, sel3
);

  import pll_pkg::*;

  logic [2:0] offset;
  logic [5:0] quarter_0, quarter_1, quarter_2, quarter_3;  // k*N + s in quarter periods

  assign offset = firing_offset(n);

  assign quarter_0 = {3'd0, offset};
  assign quarter_1 = {1'b0, n} + {3'd0, offset};
  assign quarter_2 = {n, 1'b0} + {3'd0, offset};
  assign quarter_3 = {1'b0, n} + {n, 1'b0} + {3'd0, offset};

  // The tap pins carry the count one before the firing's whole cycles,
  // modulo N, because the compare is registered once on ph0.
  function automatic logic [3:0] compare_value(input logic [5:0] quarters, input logic [4:0] ratio);
    logic [3:0] whole;
    whole = quarters[5:2];
    compare_value = (whole == 4'd0) ? 4'(ratio - 5'd1) : whole - 4'd1;
  endfunction

  assign tap0 = compare_value(quarter_0, n);
  assign tap1 = compare_value(quarter_1, n);
  assign tap2 = compare_value(quarter_2, n);
  assign tap3 = compare_value(quarter_3, n);

  assign sel0 = quarter_0[1:0];
  assign sel1 = quarter_1[1:0];
  assign sel2 = quarter_2[1:0];
  assign sel3 = quarter_3[1:0];

endmodule

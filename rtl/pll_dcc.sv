// Duty-cycle trim by binary search on the corrector's comparator, once direct and once chopped.
`timescale 1ns / 1ps
module pll_dcc (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,      // restart of the sequence
  input  logic       run,
  input  logic       dutyc,      // asynchronous comparator output, high when the duty is above 50 %
  output logic [4:0] trim,
  output logic       chop,
  output logic       done,
  output logic [4:0] code_direct,
  output logic [4:0] code_chopped
);

  import pll_pkg::*;

  logic       dutyc_sync;
  logic       busy;
  logic [2:0] bit_index;
  logic [3:0] timer;
  logic [4:0] code;
  logic       duty_high;

  pll_sync dutyc_synchroniser (.clk(clk), .rst_n(rst_n), .d(dutyc), .q(dutyc_sync));

  // Chop swaps the comparator inputs, which inverts its decision.
  assign duty_high = dutyc_sync ^ chop;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim         <= 5'd16;
      chop         <= 1'b0;
      done         <= 1'b0;
      code_direct  <= '0;
      code_chopped <= '0;
      busy         <= 1'b0;
      bit_index    <= '0;
      timer        <= '0;
      code         <= '0;
    end else if (clear) begin
      trim  <= 5'd16;
      chop  <= 1'b0;
      done  <= 1'b0;
      busy  <= 1'b0;
      timer <= '0;
    end else if (!busy) begin
      if (run && !done) begin
        busy      <= 1'b1;
        chop      <= 1'b0;
        bit_index <= 3'd4;
        code      <= 5'd0;
        trim      <= 5'd16;
        timer     <= '0;
      end
    end else if (timer != 4'(DCC_CYCLES - 1)) begin
      timer <= timer + 4'd1;
    end else begin
      // DECISION ON THE PRESENT TRIAL
      timer <= '0;
      if (!duty_high)
        code <= trim;
      if (bit_index != 3'd0) begin
        bit_index <= bit_index - 3'd1;
        trim      <= (duty_high ? code : trim) | (5'd1 << (bit_index - 3'd1));
      end else if (!chop) begin
        code_direct <= duty_high ? code : trim;
        chop        <= 1'b1;
        bit_index   <= 3'd4;
        code        <= 5'd0;
        trim        <= 5'd16;
      end else begin
        code_chopped <= duty_high ? code : trim;
        trim         <= 5'((({1'b0, code_direct} + {1'b0, (duty_high ? code : trim)} + 6'd1) >> 1));
        chop         <= 1'b0;
        busy         <= 1'b0;
        done         <= 1'b1;
      end
    end

endmodule

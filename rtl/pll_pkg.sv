// Shared constants and tables of the PLL control logic.
`timescale 1ns / 1ps
package pll_pkg;

  // SEQUENCER STATES
  localparam logic [3:0] ST_START    = 4'd0;
  localparam logic [3:0] ST_SEARCH   = 4'd1;
  localparam logic [3:0] ST_NEIGHBOR = 4'd2;
  localparam logic [3:0] ST_GAIN     = 4'd4;  // 3 is not used
  localparam logic [3:0] ST_ACQUIRE  = 4'd5;
  localparam logic [3:0] ST_LOCKED   = 4'd6;
  localparam logic [3:0] ST_FAIL     = 4'd7;

  // PRESET LEVELS
  localparam logic [1:0] PRESET_MID    = 2'd0;
  localparam logic [1:0] PRESET_BOTTOM = 2'd1;
  localparam logic [1:0] PRESET_TOP    = 2'd2;

  // CTRL AFTER RESET: enable, N = 14, band 8, gain code 12, trim 16
  localparam logic [3:0]  GAIN_DESIGN_CODE = 4'd12;
  localparam logic [22:0] CTRL_RESET = {5'd16, 1'b0, GAIN_DESIGN_CODE, 1'b0, 4'd8, 1'b0, 1'b0, 5'd14, 1'b1};

  // TIMING IN REFERENCE CYCLES
  localparam int BIAS_CYCLES    = 100;  // 2 us, after reset and after every rise of enable
  localparam int BAND_SETTLE    = 16;   // band change before a window
  localparam int PRESET_SETTLE  = 64;   // preset level change before a window
  localparam int MID_SETTLE     = 16;   // return to the mid preset before acquisition
  localparam int COARSE_CYCLES  = 32;   // first three search steps
  localparam int SEARCH_CYCLES  = 64;
  localparam int GAIN_CYCLES    = 256;  // one count is 1.6% of the design difference
  localparam int SNAP_TIMEOUT   = 32;   // unacknowledged snapshot of a count window: fb is dead
  localparam int STALL_CYCLES   = 8;    // unacknowledged snapshot of the lock detector: fb has stopped
  localparam int LOCK_CYCLES    = 32;
  localparam int LOCK_WINDOWS   = 4;
  localparam int ACQUIRE_LIMIT  = 1024; // acquisition timer, cycles
  localparam int SEARCH_RETRIES = 2;    // searches started from acquisition before cal_fail
  localparam int DCC_CYCLES     = 10;   // per duty decision, synchroniser included

  // Count of a window that matches the target, and the count difference
  // between the window presets at the design Kvco/f of 0.25 per volt, times
  // 1000 and times two. The bias cell's ladder sets the presets from its
  // reference current and xhigh_po, at 0.375 V and 1.349 V at tt, so the
  // span of 0.974 V does not follow the supply (0.25 * 0.974 * 2000 = 487).
  localparam int SEARCH_TARGET = SEARCH_CYCLES;
  localparam int GAIN_DESIGN_X2000 = 487 * GAIN_CYCLES;

  // Pump current of each gain code in per mille of code 12, 17/(29 - code) as
  // in cells/cp.spice. The pump keeps these ratios in booster mode.
  function automatic logic [10:0] gain_permille(input logic [3:0] code);
    case (code)
      4'd0:    gain_permille = 11'd586;
      4'd1:    gain_permille = 11'd607;
      4'd2:    gain_permille = 11'd630;
      4'd3:    gain_permille = 11'd654;
      4'd4:    gain_permille = 11'd680;
      4'd5:    gain_permille = 11'd708;
      4'd6:    gain_permille = 11'd739;
      4'd7:    gain_permille = 11'd773;
      4'd8:    gain_permille = 11'd810;
      4'd9:    gain_permille = 11'd850;
      4'd10:   gain_permille = 11'd895;
      4'd11:   gain_permille = 11'd944;
      4'd12:   gain_permille = 11'd1000;
      4'd13:   gain_permille = 11'd1063;
      4'd14:   gain_permille = 11'd1133;
      default: gain_permille = 11'd1214;
    endcase
  endfunction

  // Offset s of the firings in quarter VCO periods, for each N, as in
  // FIRING_OFFSETS of oshspur/top.py.
  function automatic logic [2:0] firing_offset(input logic [4:0] n);
    case (n)
      5'd12:   firing_offset = 3'd3;
      5'd13:   firing_offset = 3'd4;
      5'd14:   firing_offset = 3'd4;
      5'd15:   firing_offset = 3'd5;
      default: firing_offset = 3'd5;
    endcase
  endfunction

endpackage

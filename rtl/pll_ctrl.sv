// Control logic of the oshspur clock PLL.
`timescale 1ns / 1ps
module pll_ctrl (
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        dutyc,
  input  logic        rst_n,

  // REGISTER BUS
  input  logic        reg_clk,
  input  logic        reg_write,
  input  logic [1:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,

  // ANALOG TOP
  output logic        en,
  output logic        pump_en,
  output logic        preset,
  output logic [1:0]  preset_sel,
  output logic        bypass,
  output logic        quarter,
  output logic [3:0]  gain,
  output logic [3:0]  band,
  output logic [4:0]  n,
  output logic [3:0]  tap0, tap1, tap2, tap3,
  output logic [1:0]  sel0, sel1, sel2, sel3,
  output logic [4:0]  trim,
  output logic        chop,

  // STATUS
  output logic        lock,
  output logic        lor,
  output logic        cal_fail
);

  import pll_pkg::*;

  // RESETS
  logic rst_ref_n;     // power-on reset of the reference domain
  logic rst_seq_n;     // also asserted by lor
  logic rst_reg_n;
  logic restart_n;

  assign restart_n = rst_n & ~lor;

  pll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n),     .rst_sync_n(rst_ref_n));
  pll_reset_sync seq_reset (.clk(ref_clk), .rst_n(restart_n), .rst_sync_n(rst_seq_n));
  pll_reset_sync reg_reset (.clk(reg_clk), .rst_n(rst_n),     .rst_sync_n(rst_reg_n));

  // FB DOMAIN
  logic       mark;
  logic       ref_toggle;
  logic [9:0] snapshot;
  logic       snapshot_ack;

  pll_fb feedback (
    .fb(fb), .rst_n(rst_n), .mark(mark), .ref_toggle(ref_toggle),
    .snapshot(snapshot), .snapshot_ack(snapshot_ack), .lor(lor)
  );

  // REFERENCE TOGGLE
  // It flips every fourth reference cycle. A toggle flipped every cycle
  // would be sampled at a constant phase when fb runs at half the
  // reference rate during band search, and read as a lost reference.
  logic [1:0] toggle_divider;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      toggle_divider <= '0;
      ref_toggle     <= 1'b0;
    end else begin
      toggle_divider <= toggle_divider + 2'd1;
      if (toggle_divider == 2'd3)
        ref_toggle <= ~ref_toggle;
    end

  // SNAPSHOT HANDSHAKE
  // Reset by the power-on reset alone, so that mark and its acknowledge
  // stay paired through a loss of reference.
  logic       ack_sync;
  logic       ack_seen;
  logic       snap_request;
  logic       snap_busy;
  logic       snap_valid;
  logic       seq_request;
  logic       lock_request;

  pll_sync ack_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(snapshot_ack), .q(ack_sync));

  assign snap_request = seq_request | lock_request;
  assign snap_busy    = (mark != ack_sync);
  assign snap_valid   = (ack_sync != ack_seen);

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      mark     <= 1'b0;
      ack_seen <= 1'b0;
    end else begin
      ack_seen <= ack_sync;
      if (snap_request && !snap_busy)
        mark <= ~mark;
    end


  // CTRL IN THE REFERENCE DOMAIN
  logic [22:0] ctrl_reg;
  logic        ctrl_reg_load;
  logic [22:0] ctrl_ref;
  logic [22:0] ctrl_previous;
  logic        ctrl_valid;
  logic        restart;

  pll_xfer #(.WIDTH(23), .INIT(CTRL_RESET)) ctrl_crossing (
    .src_clk(reg_clk), .src_rst_n(rst_reg_n), .src_load(ctrl_reg_load), .src_data(ctrl_reg),
    .src_busy(), .src_held(),
    .dst_clk(ref_clk), .dst_rst_n(rst_ref_n), .dst_data(ctrl_ref), .dst_valid(ctrl_valid)
  );

  // Every field except bypass and the trim fields restarts the sequence.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ctrl_previous <= CTRL_RESET;
      restart       <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (ctrl_valid) begin
        ctrl_previous <= ctrl_ref;
        restart       <= (ctrl_ref[16:7] != ctrl_previous[16:7]) || (ctrl_ref[5:0] != ctrl_previous[5:0]);
      end
    end

  assign en = ctrl_ref[0];
  assign n  = ctrl_ref[5:1];

  // BIAS START-UP
  // The wait repeats after every rise of enable, because the ring's
  // current takes over a microsecond to return.
  logic [6:0] bias_timer;
  logic       bias_ready;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      bias_timer <= '0;
      bias_ready <= 1'b0;
    end else if (!en) begin
      bias_timer <= '0;
      bias_ready <= 1'b0;
    end else if (!bias_ready) begin
      bias_timer <= bias_timer + 7'd1;
      bias_ready <= (bias_timer == 7'(BIAS_CYCLES - 1));
    end

  // SEQUENCER
  logic [3:0] state;
  logic       track;
  logic       engage;
  logic       lock_ref;
  logic       fb_stall;
  logic       fb_dead;
  logic [7:0] last_count;
  logic [7:0] count_lo;
  logic [7:0] count_hi;
  logic       cal_fail_ref;

  pll_seq sequencer (
    .clk(ref_clk), .rst_n(rst_seq_n), .bias_ready(bias_ready), .restart(restart),
    .enable(ctrl_ref[0]), .band_override(ctrl_ref[7]), .band_value(ctrl_ref[11:8]),
    .gain_override(ctrl_ref[12]), .gain_value(ctrl_ref[16:13]),
    .snap_request(seq_request), .snap_busy(snap_busy), .snap_valid(snap_valid), .snap_value(snapshot),
    .lock(lock_ref), .fb_stall(fb_stall), .track(track),
    .state(state), .band(band), .gain(gain), .pump_en(pump_en), .preset(preset),
    .preset_sel(preset_sel), .engage(engage), .cal_fail(cal_fail_ref), .fb_dead(fb_dead),
    .last_count(last_count), .count_lo(count_lo), .count_hi(count_hi)
  );

  pll_lock lock_detector (
    .clk(ref_clk), .rst_n(rst_seq_n), .track(track),
    .snap_request(lock_request), .snap_busy(snap_busy), .snap_valid(snap_valid), .snap_value(snapshot),
    .lock(lock_ref), .stall(fb_stall)
  );

  assign lock     = lock_ref;
  assign cal_fail = cal_fail_ref;

  // BOOSTER MODE
  // Registered on the reference edge, which in lock coincides with the fb
  // edge, so the mode changes one clock-to-output delay after the detector
  // pulse starts and before the first firing. One flop with a reset to 0
  // holds both pins, because the kit's flop with a set is 0.3 ns slower to
  // its output at the slow corner, where that delay has little margin.
  always_ff @(posedge ref_clk or negedge rst_seq_n)
    if (!rst_seq_n)
      quarter <= 1'b0;
    else
      quarter <= engage & ~ctrl_ref[6];

  assign bypass = ~quarter;

  // FIRING CODES
  pll_firing firing (
    .n(n), .tap0(tap0), .tap1(tap1), .tap2(tap2), .tap3(tap3),
    .sel0(sel0), .sel1(sel1), .sel2(sel2), .sel3(sel3)
  );

  // DUTY TRIM
  logic [4:0] trim_found;
  logic [4:0] code_direct;
  logic [4:0] code_chopped;
  logic       dcc_done;

  pll_dcc duty_trim (
    .clk(ref_clk), .rst_n(rst_seq_n), .clear(restart), .run((state == ST_LOCKED) && !ctrl_ref[17]), .dutyc(dutyc),
    .trim(trim_found), .chop(chop), .done(dcc_done),
    .code_direct(code_direct), .code_chopped(code_chopped)
  );

  assign trim = ctrl_ref[17] ? ctrl_ref[22:18] : trim_found;

  // STATUS TOWARDS THE REGISTER BLOCK
  logic [50:0] status_ref;
  logic [50:0] status_held;
  logic [50:0] status_reg;
  logic        lock_sync;
  logic        lor_sync;
  logic        cal_fail_sync;
  logic        dcc_done_sync;
  logic        fb_dead_sync;

  assign status_ref = {state, count_hi, count_lo, gain, last_count, band,
                       code_chopped, code_direct, trim_found};

  pll_xfer #(.WIDTH(51)) status_crossing (
    .src_clk(ref_clk), .src_rst_n(rst_ref_n), .src_load(status_ref != status_held), .src_data(status_ref),
    .src_busy(), .src_held(status_held),
    .dst_clk(reg_clk), .dst_rst_n(rst_reg_n), .dst_data(status_reg), .dst_valid()
  );

  pll_sync #(.WIDTH(5)) status_synchroniser (
    .clk(reg_clk), .rst_n(rst_reg_n),
    .d({lock_ref, lor, cal_fail_ref, dcc_done, fb_dead}),
    .q({lock_sync, lor_sync, cal_fail_sync, dcc_done_sync, fb_dead_sync})
  );

  // REGISTERS
  pll_regs registers (
    .clk(reg_clk), .rst_n(rst_reg_n),
    .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
    .ctrl(ctrl_reg), .ctrl_load(ctrl_reg_load),
    .status(status_reg), .lock(lock_sync), .lor(lor_sync), .cal_fail(cal_fail_sync), .dcc_done(dcc_done_sync),
    .fb_dead(fb_dead_sync)
  );

endmodule

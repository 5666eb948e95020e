// Feedback-clock counters: edge count snapshots and loss-of-reference detection.
`timescale 1ns / 1ps
module pll_fb (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       mark,          // toggle from the reference domain, one per snapshot
  input  logic       ref_toggle,    // toggle from the reference domain, flips while ref runs
  output logic [9:0] snapshot,
  output logic       snapshot_ack,  // equals mark once snapshot holds the count
  output logic       lor
);

  logic       rst_fb_n;
  logic [9:0] edges;
  logic       mark_sync;
  logic       toggle_sync;
  logic       toggle_seen;
  logic [5:0] quiet;          // fb cycles since ref_toggle last changed

  pll_reset_sync reset_synchroniser (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // EDGE COUNT AND SNAPSHOT
  pll_sync mark_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(mark), .q(mark_sync));

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      edges        <= '0;
      snapshot     <= '0;
      snapshot_ack <= 1'b0;
    end else begin
      edges        <= edges + 10'd1;
      snapshot_ack <= mark_sync;
      if (mark_sync != snapshot_ack)
        snapshot <= edges;
    end

  // LOSS OF REFERENCE
  pll_sync toggle_synchroniser (.clk(fb), .rst_n(rst_fb_n), .d(ref_toggle), .q(toggle_sync));

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      toggle_seen <= 1'b0;
      quiet       <= '0;
      lor         <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) begin
        quiet <= '0;
        lor   <= 1'b0;
      end else if (quiet == 6'd63) begin
        lor   <= 1'b1;
      end else begin
        quiet <= quiet + 6'd1;
      end
    end

endmodule

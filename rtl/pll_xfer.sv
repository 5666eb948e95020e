// Multi-bit clock-domain crossing by a held value, a request toggle and an acknowledge toggle.
`timescale 1ns / 1ps
module pll_xfer #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] INIT = '0
) (
  // SOURCE DOMAIN
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             src_load,   // newest value of src_data is wanted on the other side
  input  logic [WIDTH-1:0] src_data,
  output logic             src_busy,
  output logic [WIDTH-1:0] src_held,

  // DESTINATION DOMAIN
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_valid
);

  logic [WIDTH-1:0] held;

  assign src_held = held;
  logic             request;
  logic             pending;
  logic             ack_sync;
  logic             req_sync;
  logic             req_seen;

  // SOURCE SIDE
  pll_sync ack_synchroniser (
    .clk(src_clk), .rst_n(src_rst_n), .d(req_seen), .q(ack_sync)
  );

  assign src_busy = (request != ack_sync);

  // A load that arrives while a transfer is open is kept as pending, and
  // src_data is sampled again when the acknowledge returns, so the newest
  // value is the one that is sent.
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held    <= INIT;
      request <= 1'b0;
      pending <= 1'b0;
    end else if (!src_busy && (src_load || pending)) begin
      held    <= src_data;
      request <= ~request;
      pending <= 1'b0;
    end else if (src_load) begin
      pending <= 1'b1;
    end

  // DESTINATION SIDE
  pll_sync req_synchroniser (
    .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(req_sync)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      req_seen  <= 1'b0;
      dst_data  <= INIT;
      dst_valid <= 1'b0;
    end else begin
      req_seen  <= req_sync;
      dst_valid <= (req_sync != req_seen);
      if (req_sync != req_seen)
        dst_data <= held;
    end

endmodule

// Register block on the configuration clock.
`timescale 1ns / 1ps
module pll_regs (
  input  logic        clk,
  input  logic        rst_n,

  // REGISTER BUS
  input  logic        write,
  input  logic [1:0]  address,
  input  logic [31:0] write_data,
  output logic [31:0] read_data,

  // CTRL TOWARDS THE REFERENCE DOMAIN
  output logic [22:0] ctrl,
  output logic        ctrl_load,

  // STATUS FROM THE OTHER DOMAINS
  input  logic [50:0] status,        // multi-bit fields, already crossed
  input  logic        lock,
  input  logic        lor,
  input  logic        cal_fail,
  input  logic        dcc_done,
  input  logic        fb_dead
);

  import pll_pkg::*;

  logic       n_refused;
  logic [4:0] n_written;
  logic [3:0] state;

  assign n_written = write_data[5:1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl      <= CTRL_RESET;
      ctrl_load <= 1'b0;
      n_refused <= 1'b0;
    end else begin
      ctrl_load <= 1'b0;
      if (write && address == 2'd0) begin
        if (n_written >= 5'd12 && n_written <= 5'd16) begin
          ctrl      <= write_data[22:0];
          ctrl_load <= 1'b1;
          n_refused <= 1'b0;
        end else begin
          n_refused <= 1'b1;
        end
      end
    end

  // The reference domain is held in reset while lor is set, so its last
  // state is stale until the reference returns.
  assign state = lor ? ST_START : status[50:47];

  assign read_data = (address == 2'd0) ? {9'd0, ctrl} :
                     (address == 2'd1) ? {22'd0, fb_dead, n_refused, dcc_done, cal_fail, lor, lock & ~lor, state} :
                     (address == 2'd2) ? status[46:15] :
                                         {17'd0, status[14:0]};

endmodule

// Lock detector from the running difference of reference and fb cycles.
`timescale 1ns / 1ps
module pll_lock (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       track,

  // FB COUNT SNAPSHOTS
  output logic       snap_request,
  input  logic       snap_busy,
  input  logic       snap_valid,
  input  logic [9:0] snap_value,

  output logic       lock,
  output logic       stall          // a snapshot went unacknowledged: fb has stopped
);

  import pll_pkg::*;

  logic [4:0] timer;
  logic       primed;         // a first snapshot is held
  logic [9:0] previous;
  logic [5:0] running;        // reference minus fb cycles, two's complement
  logic [2:0] good;           // windows in a row within one cycle
  logic [3:0] waiting;        // cycles of the open snapshot

  logic [9:0] edges;
  logic [5:0] moved;
  logic       in_bound;

  // Windows are contiguous, so the crossing error of each window edge
  // cancels in the running difference and its bound stays one cycle.
  assign edges  = snap_value - previous;
  assign moved  = running + 6'(LOCK_CYCLES) - edges[5:0];
  assign in_bound = ((moved == 6'd0) || (moved == 6'd1) || (moved == 6'h3f))
                  && (edges < 10'(2 * LOCK_CYCLES));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      snap_request <= 1'b0;
      timer        <= '0;
      primed       <= 1'b0;
      previous     <= '0;
      running      <= '0;
      good         <= '0;
      lock         <= 1'b0;
      waiting      <= '0;
      stall        <= 1'b0;
    end else if (!track) begin
      snap_request <= 1'b0;
      timer        <= '0;
      primed       <= 1'b0;
      running      <= '0;
      good         <= '0;
      lock         <= 1'b0;
      waiting      <= '0;
      stall        <= 1'b0;
    end else begin
      timer        <= timer + 5'd1;
      snap_request <= (timer == 5'd0) && !snap_busy;
      waiting      <= snap_busy ? waiting + 4'(waiting != 4'(STALL_CYCLES)) : 4'd0;
      stall        <= snap_busy && (waiting >= 4'(STALL_CYCLES - 1));

      if (snap_busy && waiting >= 4'(STALL_CYCLES - 1)) begin
        // Lock clears at once, without waiting for a window to close.
        primed  <= 1'b0;
        running <= '0;
        good    <= '0;
        lock    <= 1'b0;
      end else if (snap_valid) begin
        previous <= snap_value;
        primed   <= 1'b1;
        if (primed && in_bound) begin
          running <= moved;
          if (good != 3'(LOCK_WINDOWS))
            good <= good + 3'd1;
          if (good >= 3'(LOCK_WINDOWS - 1))
            lock <= 1'b1;
        end else if (primed) begin
          running <= '0;
          good    <= '0;
          lock    <= 1'b0;
        end
      end
    end

endmodule

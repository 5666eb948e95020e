// Start-up, band search, loop-gain trim and acquisition sequencer on the reference clock.
`timescale 1ns / 1ps
module pll_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ready,
  input  logic       restart,
  input  logic       enable,
  input  logic       band_override,
  input  logic [3:0] band_value,
  input  logic       gain_override,
  input  logic [2:0] gain_value,

  // FB COUNT SNAPSHOTS
  output logic       snap_request,
  input  logic       snap_busy,
  input  logic       snap_valid,
  input  logic [9:0] snap_value,

  // LOCK DETECTOR
  input  logic       lock,
  output logic       track,

  // ANALOG CONTROLS AND STATUS
  output logic [3:0] state,
  output logic [3:0] band,
  output logic [2:0] gain,
  output logic       pump_en,
  output logic       preset,
  output logic [1:0] preset_sel,
  output logic       engage,
  output logic       cal_fail,
  output logic [7:0] last_count,
  output logic [7:0] count_lo,
  output logic [7:0] count_hi
);

  import pll_pkg::*;

  localparam logic [1:0] W_IDLE   = 2'd0;
  localparam logic [1:0] W_SETTLE = 2'd1;
  localparam logic [1:0] W_COUNT  = 2'd2;
  localparam logic [1:0] W_CLOSE  = 2'd3;

  // WINDOW COUNTER
  logic [1:0]  phase;
  logic [8:0]  timer;
  logic [8:0]  length;
  logic        settle_only;
  logic [9:0]  start_value;
  logic        done;
  logic [9:0]  count;

  // SEARCH
  logic [1:0]  bit_index;
  logic [3:0]  result;
  logic [3:0]  best_band;
  logic [9:0]  best_count;
  logic [9:0]  best_distance;
  logic [1:0]  step;
  logic [10:0] acquire_timer;

  // COMBINATIONAL HELPERS
  logic [9:0]  distance;
  logic        nearer;
  logic [3:0]  next_best_band;
  logic [9:0]  next_best_count;
  logic [3:0]  next_result;
  logic        reachable;
  logic [9:0]  low_count;      // bottom-preset count of the trim, full width
  logic [9:0]  difference;
  logic [2:0]  gain_code;

  assign distance        = (count >= 10'(SEARCH_TARGET)) ? count - 10'(SEARCH_TARGET) : 10'(SEARCH_TARGET) - count;
  assign nearer          = distance < best_distance;
  assign next_best_band  = nearer ? band : best_band;
  assign next_best_count = nearer ? count : best_count;
  assign next_result     = (count <= 10'(SEARCH_TARGET)) ? band : result;

  // An end band is out of reach when even the window edge on the
  // target's side leaves the count on the far side of the target.
  assign reachable = (preset_sel == PRESET_BOTTOM) ? (count <= 10'(SEARCH_TARGET))
                                                   : (count >= 10'(SEARCH_TARGET));

  // Gain code from the count difference between the window's top and
  // bottom presets. Each code boundary lies halfway between the pump
  // currents of its two neighbours.
  assign difference = (count >= low_count) ? count - low_count : 10'd0;

  function automatic logic [9:0] gain_threshold(input int code);
    int pair;
    pair = int'(gain_permille(3'(code))) + int'(gain_permille(3'(code + 1)));
    gain_threshold = 10'((GAIN_DESIGN_X2000 + pair - 1) / pair);
  endfunction

  always_comb begin
    gain_code = 3'd0;
    for (int code = 0; code < 7; code++)
      if (difference < gain_threshold(code))
        gain_code = gain_code + 3'd1;
  end

  function automatic logic [7:0] saturate(input logic [9:0] value);
    saturate = (value > 10'd255) ? 8'd255 : value[7:0];
  endfunction

  // The BAND register holds the trim counts per 128 cycles, so they fit 8 bits.
  function automatic logic [7:0] trim_report(input logic [9:0] value);
    trim_report = saturate(10'(int'(value) * 128 / GAIN_CYCLES));
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= W_IDLE;
      timer         <= '0;
      length        <= '0;
      settle_only   <= 1'b0;
      start_value   <= '0;
      done          <= 1'b0;
      count         <= '0;
      snap_request  <= 1'b0;
      state         <= ST_START;
      band          <= 4'd8;
      gain          <= 3'd4;
      pump_en       <= 1'b0;
      preset        <= 1'b1;
      preset_sel    <= PRESET_MID;
      engage        <= 1'b0;
      track         <= 1'b0;
      cal_fail      <= 1'b0;
      last_count    <= '0;
      count_lo      <= '0;
      count_hi      <= '0;
      low_count     <= '0;
      bit_index     <= '0;
      result        <= '0;
      best_band     <= '0;
      best_count    <= '0;
      best_distance <= '1;
      step          <= '0;
      acquire_timer <= '0;
    end else begin
      done         <= 1'b0;
      snap_request <= 1'b0;

      // WINDOW COUNTER
      case (phase)
        W_SETTLE:
          if (timer >= 9'(SETTLE_CYCLES - 1) && settle_only) begin
            phase <= W_IDLE;
            done  <= 1'b1;
          end else if (timer >= 9'(SETTLE_CYCLES - 1) && !snap_busy) begin
            snap_request <= 1'b1;
            timer        <= '0;
            phase        <= W_COUNT;
          end else if (timer == 9'd255) begin
            // No acknowledge came back, so the ring is not running and the count is zero.
            count <= '0;
            phase <= W_IDLE;
            done  <= 1'b1;
          end else begin
            timer <= timer + 9'd1;
          end
        W_COUNT: begin
          if (snap_valid)
            start_value <= snap_value;
          if (timer == length - 9'd1) begin
            snap_request <= 1'b1;
            timer        <= '0;
            phase        <= W_CLOSE;
          end else begin
            timer <= timer + 9'd1;
          end
        end
        W_CLOSE:
          if (snap_valid) begin
            count <= snap_value - start_value;
            phase <= W_IDLE;
            done  <= 1'b1;
          end else if (timer == 9'd63) begin
            count <= '0;
            phase <= W_IDLE;
            done  <= 1'b1;
          end else begin
            timer <= timer + 9'd1;
          end
        default: ;
      endcase

      if (done && !settle_only)
        last_count <= saturate(count);

      // SEQUENCE
      if (restart || !enable) begin
        state         <= ST_START;
        phase         <= W_IDLE;
        pump_en       <= 1'b0;
        preset        <= 1'b1;
        preset_sel    <= PRESET_MID;
        engage        <= 1'b0;
        track         <= 1'b0;
        cal_fail      <= 1'b0;
      end else begin
        case (state)
          ST_START:
            if (bias_ready) begin
              best_distance <= '1;
              result        <= '0;
              if (band_override) begin
                band        <= band_value;
                state       <= ST_GAIN;
                step        <= 2'd0;
                preset_sel  <= gain_override ? PRESET_MID : PRESET_BOTTOM;
                phase       <= W_SETTLE;
                timer       <= '0;
                length      <= 9'(GAIN_CYCLES);
                settle_only <= gain_override;
              end else begin
                band        <= 4'd8;
                bit_index   <= 2'd3;
                state       <= ST_SEARCH;
                phase       <= W_SETTLE;
                timer       <= '0;
                length      <= 9'(SEARCH_CYCLES);
                settle_only <= 1'b0;
              end
            end

          ST_SEARCH:
            if (done) begin
              best_band     <= next_best_band;
              best_count    <= next_best_count;
              best_distance <= nearer ? distance : best_distance;
              result        <= next_result;
              phase         <= W_SETTLE;
              timer         <= '0;
              if (bit_index == 2'd0) begin
                state <= ST_NEIGHBOR;
                step  <= 2'd0;
                band  <= (next_result != 4'd0) ? next_result - 4'd1 : next_result;
              end else begin
                bit_index <= bit_index - 2'd1;
                band      <= next_result | (4'd1 << (bit_index - 2'd1));
              end
            end

          ST_NEIGHBOR:
            if (done) begin
              best_band     <= next_best_band;
              best_count    <= next_best_count;
              best_distance <= nearer ? distance : best_distance;
              phase         <= W_SETTLE;
              timer         <= '0;
              if (step == 2'd0) begin
                step <= 2'd1;
                band <= (result != 4'd15) ? result + 4'd1 : result;
              end else begin
                band <= next_best_band;
                if (next_best_band == 4'd0 || next_best_band == 4'd15) begin
                  state      <= ST_EDGE;
                  preset_sel <= (next_best_count > 10'(SEARCH_TARGET)) ? PRESET_BOTTOM : PRESET_TOP;
                end else begin
                  state       <= ST_GAIN;
                  step        <= 2'd0;
                  preset_sel  <= gain_override ? PRESET_MID : PRESET_BOTTOM;
                  length      <= 9'(GAIN_CYCLES);
                  settle_only <= gain_override;
                end
              end
            end

          ST_EDGE:
            if (done) begin
              if (!reachable) begin
                state      <= ST_FAIL;
                cal_fail   <= 1'b1;
                preset_sel <= PRESET_MID;
              end else begin
                state       <= ST_GAIN;
                step        <= 2'd0;
                preset_sel  <= gain_override ? PRESET_MID : PRESET_BOTTOM;
                phase       <= W_SETTLE;
                timer       <= '0;
                length      <= 9'(GAIN_CYCLES);
                settle_only <= gain_override;
              end
            end

          ST_GAIN:
            if (done) begin
              phase <= W_SETTLE;
              timer <= '0;
              if (settle_only) begin
                if (step != 2'd2)
                  gain <= gain_value;
                state       <= ST_ACQUIRE;
                preset      <= 1'b0;
                preset_sel  <= PRESET_MID;
                pump_en     <= 1'b1;
                track       <= 1'b1;
                phase       <= W_IDLE;
                acquire_timer <= '0;
              end else if (step == 2'd0) begin
                low_count  <= count;
                count_lo   <= trim_report(count);
                step       <= 2'd1;
                preset_sel <= PRESET_TOP;
              end else begin
                count_hi    <= trim_report(count);
                gain        <= gain_code;
                step        <= 2'd2;
                preset_sel  <= PRESET_MID;
                settle_only <= 1'b1;
              end
            end

          ST_ACQUIRE:
            if (lock) begin
              state  <= ST_LOCKED;
              engage <= 1'b1;
            end else if (acquire_timer == 11'(ACQUIRE_LIMIT - 1)) begin
              // Search again, because the ring may have drifted out of the band's reach.
              state         <= ST_START;
              pump_en       <= 1'b0;
              preset        <= 1'b1;
              preset_sel    <= PRESET_MID;
              track         <= 1'b0;
            end else begin
              acquire_timer <= acquire_timer + 11'd1;
            end

          ST_LOCKED:
            if (!lock) begin
              state         <= ST_ACQUIRE;
              engage        <= 1'b0;
              acquire_timer <= '0;
            end

          default: ;
        endcase
      end
    end

endmodule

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
  input  logic [3:0] gain_value,

  // FB COUNT SNAPSHOTS
  output logic       snap_request,
  input  logic       snap_busy,
  input  logic       snap_valid,
  input  logic [9:0] snap_value,

  // LOCK DETECTOR
  input  logic       lock,
  input  logic       fb_stall,
  output logic       track,

  // ANALOG CONTROLS AND STATUS
  output logic [3:0] state,
  output logic [3:0] band,
  output logic [3:0] gain,
  output logic       pump_en,
  output logic       preset,
  output logic [1:0] preset_sel,
  output logic       engage,
  output logic       cal_fail,
  output logic       fb_dead,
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
  logic [6:0]  settle;         // cycles before the opening snapshot
  logic [8:0]  length;
  logic        settle_only;
  logic        started;        // the opening snapshot has arrived
  logic [9:0]  start_value;
  logic        done;
  logic        dead;           // with done: a snapshot was not acknowledged
  logic [9:0]  count;

  // SEARCH AND TRIM
  logic [1:0]  bit_index;
  logic [3:0]  result;
  logic [3:0]  best_band;
  logic [9:0]  best_count;
  logic [9:0]  best_distance;
  logic        second;         // second neighbour window
  logic [1:0]  step;           // trim: far preset, near preset, mid
  logic        end_band;
  logic [1:0]  near_side;      // window edge on the target's side of the chosen band
  logic [9:0]  low_count;      // trim counts at full width
  logic [9:0]  high_count;

  // TIMERS
  logic [6:0]  start_timer;
  logic [10:0] acquire_timer;
  logic        expired;
  logic        dropped;        // lock has dropped once within the acquisition timer
  logic [1:0]  retries;

  // COMBINATIONAL HELPERS
  logic [9:0]  distance;
  logic        nearer;
  logic [3:0]  next_best_band;
  logic [9:0]  next_best_count;
  logic [3:0]  next_result;
  logic        reachable;
  logic [9:0]  difference;
  logic [3:0]  gain_code;

  assign distance        = (count >= 10'(SEARCH_TARGET)) ? count - 10'(SEARCH_TARGET) : 10'(SEARCH_TARGET) - count;
  assign nearer          = distance < best_distance;
  assign next_best_band  = nearer ? band : best_band;
  assign next_best_count = nearer ? count : best_count;
  assign next_result     = (count <= 10'(length)) ? band : result;
  assign expired         = acquire_timer == 11'(ACQUIRE_LIMIT - 1);

  // An end band is out of reach when even the window edge on the
  // target's side leaves the count on the far side of the target.
  assign reachable = (preset_sel == PRESET_BOTTOM) ? (count <= 10'(GAIN_CYCLES))
                                                   : (count >= 10'(GAIN_CYCLES));

  // Gain code from the count difference between the window's top and
  // bottom presets, taken in either order. Each code boundary lies
  // halfway between the pump currents of its two neighbours.
  assign difference = (preset_sel == PRESET_TOP) ? ((count > low_count) ? count - low_count : 10'd0)
                                                 : ((high_count > count) ? high_count - count : 10'd0);

  function automatic logic [9:0] gain_threshold(input int code);
    int pair;
    pair = int'(gain_permille(4'(code))) + int'(gain_permille(4'(code + 1)));
    gain_threshold = 10'((GAIN_DESIGN_X2000 + pair - 1) / pair);
  endfunction

  always_comb begin
    gain_code = 4'd0;
    for (int code = 0; code < 15; code++)
      if (difference < gain_threshold(code))
        gain_code = gain_code + 4'd1;
  end

  function automatic logic [7:0] saturate(input logic [9:0] value);
    saturate = (value > 10'd255) ? 8'd255 : value[7:0];
  endfunction

  // The BAND register holds the trim counts per 128 cycles, so they fit 8 bits.
  function automatic logic [7:0] trim_report(input logic [9:0] value);
    trim_report = saturate(10'(int'(value) * 128 / GAIN_CYCLES));
  endfunction

  // NEIGHBOURS STILL TO COUNT
  // The last search step counted the result or the band above it over 64
  // cycles, so at most two of result - 1, result and result + 1 are left.
  function automatic logic first_needed(input logic [3:0] pivot);
    first_needed = pivot != 4'd0;
  endfunction

  function automatic logic second_needed(input logic [3:0] pivot);
    second_needed = !pivot[0] || pivot != 4'd15;
  endfunction

  function automatic logic [3:0] second_band(input logic [3:0] pivot);
    second_band = pivot[0] ? pivot + 4'd1 : pivot;
  endfunction

  function automatic logic [1:0] far_side(input logic [1:0] near);
    far_side = (near == PRESET_BOTTOM) ? PRESET_TOP : PRESET_BOTTOM;
  endfunction

  task automatic open_window(input logic [6:0] settle_cycles, input logic [8:0] count_cycles, input logic only_settle);
    phase       <= W_SETTLE;
    timer       <= '0;
    settle      <= settle_cycles;
    length      <= count_cycles;
    settle_only <= only_settle;
  endtask

  // The trim's second window is the one on the target's side, so an end
  // band is judged there and the mid preset is approached from that side.
  task automatic begin_trim(input logic at_end, input logic [1:0] near);
    state <= ST_GAIN;
    if (!gain_override) begin
      step       <= 2'd0;
      preset_sel <= far_side(near);
      open_window(7'(PRESET_SETTLE), 9'(GAIN_CYCLES), 1'b0);
    end else if (at_end) begin
      step       <= 2'd1;
      preset_sel <= near;
      open_window(7'(PRESET_SETTLE), 9'(GAIN_CYCLES), 1'b0);
    end else begin
      step       <= 2'd2;
      preset_sel <= PRESET_MID;
      open_window(7'(MID_SETTLE), 9'd0, 1'b1);
    end
  endtask

  task automatic stop_loop();
    pump_en     <= 1'b0;
    preset      <= 1'b1;
    preset_sel  <= PRESET_MID;
    engage      <= 1'b0;
    track       <= 1'b0;
    phase       <= W_IDLE;
  endtask

  task automatic search_again();
    stop_loop();
    start_timer <= '0;
    if (retries == 2'(SEARCH_RETRIES)) begin
      state    <= ST_FAIL;
      cal_fail <= 1'b1;
    end else begin
      state    <= ST_START;
      retries  <= retries + 2'd1;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= W_IDLE;
      timer         <= '0;
      settle        <= '0;
      length        <= '0;
      settle_only   <= 1'b0;
      started       <= 1'b0;
      start_value   <= '0;
      done          <= 1'b0;
      dead          <= 1'b0;
      count         <= '0;
      snap_request  <= 1'b0;
      state         <= ST_START;
      band          <= 4'd8;
      gain          <= GAIN_DESIGN_CODE;
      pump_en       <= 1'b0;
      preset        <= 1'b1;
      preset_sel    <= PRESET_MID;
      engage        <= 1'b0;
      track         <= 1'b0;
      cal_fail      <= 1'b0;
      fb_dead       <= 1'b0;
      last_count    <= '0;
      count_lo      <= '0;
      count_hi      <= '0;
      low_count     <= '0;
      high_count    <= '0;
      bit_index     <= '0;
      result        <= '0;
      best_band     <= '0;
      best_count    <= '0;
      best_distance <= '1;
      second        <= 1'b0;
      step          <= '0;
      end_band      <= 1'b0;
      near_side     <= PRESET_TOP;
      start_timer   <= '0;
      acquire_timer <= '0;
      dropped       <= 1'b0;
      retries       <= '0;
    end else begin
      done         <= 1'b0;
      dead         <= 1'b0;
      snap_request <= 1'b0;

      // WINDOW COUNTER
      case (phase)
        W_SETTLE:
          if (9'(settle) > timer + 9'd1) begin
            timer <= timer + 9'd1;
          end else if (settle_only) begin
            phase <= W_IDLE;
            done  <= 1'b1;
          end else if (!snap_busy) begin
            snap_request <= 1'b1;
            timer        <= '0;
            started      <= 1'b0;
            phase        <= W_COUNT;
          end else if (timer >= 9'(settle) + 9'(SNAP_TIMEOUT)) begin
            count <= '0;
            phase <= W_IDLE;
            done  <= 1'b1;
            dead  <= 1'b1;
          end else begin
            timer <= timer + 9'd1;
          end
        W_COUNT: begin
          if (snap_valid) begin
            start_value <= snap_value;
            started     <= 1'b1;
          end
          if (timer == length - 9'd1) begin
            if (started || snap_valid) begin
              snap_request <= 1'b1;
              timer        <= '0;
              phase        <= W_CLOSE;
            end else begin
              count <= '0;
              phase <= W_IDLE;
              done  <= 1'b1;
              dead  <= 1'b1;
            end
          end else begin
            timer <= timer + 9'd1;
          end
        end
        W_CLOSE:
          if (snap_valid) begin
            count <= snap_value - start_value;
            phase <= W_IDLE;
            done  <= 1'b1;
          end else if (timer == 9'(SNAP_TIMEOUT - 1)) begin
            count <= '0;
            phase <= W_IDLE;
            done  <= 1'b1;
            dead  <= 1'b1;
          end else begin
            timer <= timer + 9'd1;
          end
        default: ;
      endcase

      if (done && !settle_only && !dead)
        last_count <= saturate(count);

      if (state == ST_ACQUIRE || state == ST_LOCKED)
        if (!expired)
          acquire_timer <= acquire_timer + 11'd1;

      // SEQUENCE
      if (restart || !enable) begin
        stop_loop();
        state       <= ST_START;
        start_timer <= '0;
        cal_fail    <= 1'b0;
        fb_dead     <= 1'b0;
        retries     <= '0;
      end else if (done && dead) begin
        // The ring gives no fb edges, so no count is taken as zero.
        stop_loop();
        state    <= ST_FAIL;
        cal_fail <= 1'b1;
        fb_dead  <= 1'b1;
      end else begin
        case (state)
          ST_START: begin
            // The band and the mid preset settle here, so the first window needs no settling of its own.
            band          <= band_override ? band_value : 4'd8;
            best_distance <= '1;
            result        <= '0;
            if (start_timer != 7'(PRESET_SETTLE - 1)) begin
              start_timer <= start_timer + 7'd1;
            end else if (bias_ready) begin
              if (band_override) begin
                end_band  <= 1'b0;
                near_side <= PRESET_TOP;
                begin_trim(1'b0, PRESET_TOP);
              end else begin
                state     <= ST_SEARCH;
                bit_index <= 2'd3;
                open_window(7'd0, 9'(COARSE_CYCLES), 1'b0);
              end
            end
          end

          ST_SEARCH:
            if (done) begin
              result <= next_result;
              if (bit_index == 2'd0) begin
                best_band     <= next_best_band;
                best_count    <= next_best_count;
                best_distance <= nearer ? distance : best_distance;
                state         <= ST_NEIGHBOR;
                second        <= !first_needed(next_result);
                band          <= first_needed(next_result) ? next_result - 4'd1 : second_band(next_result);
                open_window(7'(BAND_SETTLE), 9'(SEARCH_CYCLES), 1'b0);
              end else begin
                bit_index <= bit_index - 2'd1;
                band      <= next_result | (4'd1 << (bit_index - 2'd1));
                open_window(7'(BAND_SETTLE), (bit_index == 2'd1) ? 9'(SEARCH_CYCLES) : 9'(COARSE_CYCLES), 1'b0);
              end
            end

          ST_NEIGHBOR:
            if (done) begin
              best_band     <= next_best_band;
              best_count    <= next_best_count;
              best_distance <= nearer ? distance : best_distance;
              if (!second && second_needed(result)) begin
                second <= 1'b1;
                band   <= second_band(result);
                open_window(7'(BAND_SETTLE), 9'(SEARCH_CYCLES), 1'b0);
              end else begin
                band      <= next_best_band;
                end_band  <= (next_best_band == 4'd0) || (next_best_band == 4'd15);
                near_side <= (next_best_count > 10'(SEARCH_TARGET)) ? PRESET_BOTTOM : PRESET_TOP;
                begin_trim((next_best_band == 4'd0) || (next_best_band == 4'd15),
                           (next_best_count > 10'(SEARCH_TARGET)) ? PRESET_BOTTOM : PRESET_TOP);
              end
            end

          ST_GAIN:
            if (done) begin
              if (step != 2'd2) begin
                if (preset_sel == PRESET_BOTTOM) begin
                  low_count <= count;
                  count_lo  <= trim_report(count);
                end else begin
                  high_count <= count;
                  count_hi   <= trim_report(count);
                end
              end
              if (step == 2'd0) begin
                step       <= 2'd1;
                preset_sel <= near_side;
                open_window(7'(PRESET_SETTLE), 9'(GAIN_CYCLES), 1'b0);
              end else if (step == 2'd1) begin
                if (end_band && !reachable) begin
                  state      <= ST_FAIL;
                  cal_fail   <= 1'b1;
                  preset_sel <= PRESET_MID;
                end else begin
                  if (!gain_override)
                    gain <= gain_code;
                  step       <= 2'd2;
                  preset_sel <= PRESET_MID;
                  open_window(7'(MID_SETTLE), 9'd0, 1'b1);
                end
              end else begin
                if (gain_override)
                  gain <= gain_value;
                state         <= ST_ACQUIRE;
                preset        <= 1'b0;
                pump_en       <= 1'b1;
                track         <= 1'b1;
                acquire_timer <= '0;
                dropped       <= 1'b0;
              end
            end

          // A lock that returns after a drop may belong to a ring that
          // cannot reach its target, with any phase error, so the booster
          // waits until the lock has held to the end of the timer.
          ST_ACQUIRE:
            if (fb_stall || expired) begin
              search_again();
            end else if (lock) begin
              state  <= ST_LOCKED;
              engage <= !dropped;
            end

          // A lock that drops twice within the acquisition timer, or does
          // not return within it, leads to a new band search.
          ST_LOCKED:
            if (fb_stall || (!lock && dropped && !expired)) begin
              search_again();
            end else if (!lock) begin
              state   <= ST_ACQUIRE;
              engage  <= 1'b0;
              dropped <= 1'b1;
              if (expired)
                acquire_timer <= '0;
            end else if (expired) begin
              engage  <= 1'b1;
              retries <= '0;
            end

          default: ;
        endcase
      end
    end

endmodule

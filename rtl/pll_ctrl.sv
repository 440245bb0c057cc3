// ref is a keyword in SystemVerilog, so the reference input is ref_clk
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  output logic       cfg_clk,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,
  output logic       loop_en,
  output logic       pump_reset,
  output logic       vctrl_preset,
  output logic       ring_start,
  output logic [3:1] sel,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic [1:0] ratio,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  output logic       cal_done
);

  localparam logic [7:0] DESIGN_ID = 8'hB5;

  localparam logic [2:0] SUPPLY_LOW  = 3'b001;
  localparam logic [2:0] SUPPLY_MID  = 3'b010;
  localparam logic [2:0] SUPPLY_HIGH = 3'b100;

  localparam logic [8:0] PRESET_CYCLES = 9'd400;
  localparam logic [7:0] BAND_WINDOW   = 8'd128;
  localparam logic [7:0] LOCK_WINDOW   = 8'd64;
  localparam logic [5:0] WATCH_CYCLES  = 6'd32;
  localparam logic [4:0] START_CYCLES  = 5'd16;
  localparam logic [3:0] SETTLE_CYCLES = 4'd8;
  localparam logic [9:0] BAND_TARGET   = 10'd256;
  localparam logic [9:0] LOCK_TARGET   = 10'd128;

  localparam logic [1:0] TRIP_NONE = 2'd0;
  localparam logic [1:0] TRIP_HI   = 2'd1;
  localparam logic [1:0] TRIP_LO   = 2'd2;

  localparam logic [1:0] AFTER_TRIM   = 2'd0;
  localparam logic [1:0] AFTER_RESUME = 2'd1;
  localparam logic [1:0] AFTER_FINAL  = 2'd2;

  typedef enum logic [3:0] {
    OPEN_LOOP,
    PRESET,
    RING_WAIT,
    BAND_COUNT,
    BAND_PICK,
    TRIM_CLOSE,
    TRIM_ENGAGE,
    TRIM_LOCK,
    TRIM_STEP,
    TRIM_WATCH,
    TRIM_HALF_END,
    TRIM_DECIDE,
    RUN_CLOSE,
    RUN_ENGAGE,
    RUN
  } state_t;

  // reset and clocks

  logic [1:0] reset_pipe;
  logic       logic_rst_n;
  logic       clk_logic;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign logic_rst_n = reset_pipe[1];

  // every flop of the logic takes its edge from ref's falling edge, so the controls
  // of the pump and header move half a reference period away from the detector's pulses
  always_ff @(negedge ref_clk or negedge logic_rst_n)
    if (!logic_rst_n) clk_logic <= 1'b0;
    else              clk_logic <= ~clk_logic;

  assign cfg_clk = clk_logic;

  logic [1:0] fb_reset_pipe;
  logic       fb_rst_n;

  always_ff @(posedge fb or negedge logic_rst_n)
    if (!logic_rst_n) fb_reset_pipe <= 2'b00;
    else              fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign fb_rst_n = fb_reset_pipe[1];

  // fb edge counter

  // The count runs in the fb domain and is cut into windows by a toggle from clk_logic.
  // On each synchronised toggle the running count is copied to a snapshot and restarts,
  // so windows are contiguous. The snapshot stays still for a whole window and is read
  // in clk_logic once its echo has come back. In lock the toggle moves half a reference
  // period from fb's edges, so every window of 256 reference cycles counts exactly 256.
  logic       window_toggle;
  logic [2:0] toggle_fb;
  logic [9:0] fb_count;
  logic [9:0] fb_snapshot;
  logic [3:0] fb_ticks;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_fb   <= 3'b000;
      fb_count    <= 10'd0;
      fb_snapshot <= 10'd0;
      fb_ticks    <= 4'd0;
    end else begin
      toggle_fb <= {toggle_fb[1:0], window_toggle};
      fb_ticks  <= fb_ticks + 4'd1;
      if (toggle_fb[2] != toggle_fb[1]) begin
        fb_snapshot <= fb_count;
        fb_count    <= 10'd1;
      end else if (fb_count != 10'h3ff) begin
        fb_count <= fb_count + 10'd1;
      end
    end

  // reference watchdog

  // In lock fb's edges coincide with ref's, so ref itself would read the same level on
  // every fb edge. clk_logic changes half a reference period away and is sampled instead.
  logic [2:0] clock_seen;
  logic [1:0] armed_fb;
  logic [3:0] still_cycles;
  logic       ref_lost;
  logic       watch_armed;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      clock_seen   <= 3'b000;
      armed_fb     <= 2'b00;
      still_cycles <= 4'd0;
      ref_lost     <= 1'b0;
    end else begin
      clock_seen <= {clock_seen[1:0], clk_logic};
      armed_fb   <= {armed_fb[0], watch_armed};
      if (!armed_fb[1] || clock_seen[2] != clock_seen[1]) begin
        still_cycles <= 4'd0;
        ref_lost     <= 1'b0;
      end else if (still_cycles == 4'd15) begin
        ref_lost <= 1'b1;
      end else begin
        still_cycles <= still_cycles + 4'd1;
      end
    end

  // The watchdog clears lock and sets lol at once, and lets go on clk_logic. Its flop
  // shares one asynchronous clear with the logic reset, because yosys takes no flop
  // with two asynchronous controls.
  logic       hold_clear_n;
  logic [1:0] hold_release;
  logic       ref_lost_hold;

  assign hold_clear_n = logic_rst_n & ~ref_lost;

  always_ff @(posedge clk_logic or negedge hold_clear_n)
    if (!hold_clear_n) hold_release <= 2'b00;
    else               hold_release <= {hold_release[0], 1'b1};

  assign ref_lost_hold = watch_armed & ~hold_release[1];

  // synchronisers into clk_logic

  logic [1:0] hi_sync;
  logic [1:0] lo_sync;
  logic [1:0] echo_sync;
  logic [2:0] tick_sync;

  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) begin
      hi_sync   <= 2'b00;
      lo_sync   <= 2'b00;
      echo_sync <= 2'b00;
      tick_sync <= 3'b000;
    end else begin
      hi_sync   <= {hi_sync[0], cmp_hi};
      lo_sync   <= {lo_sync[0], cmp_lo};
      echo_sync <= {echo_sync[0], toggle_fb[2]};
      tick_sync <= {tick_sync[1:0], fb_ticks[3]};
    end

  // count windows

  logic       window_start;
  logic       window_repeat;
  logic [7:0] window_length;
  logic       window_open;
  logic [7:0] window_timer;
  logic       window_done;
  logic       fb_moving;
  logic       fb_moved;
  logic       settling;
  logic [3:0] settle_timer;
  logic       count_ready;
  logic [9:0] count_value;
  logic       tick_change;

  assign tick_change = tick_sync[2] != tick_sync[1];

  // a window in which fb never moved, or whose end it never saw, counts zero
  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) begin
      window_toggle <= 1'b0;
      window_open   <= 1'b0;
      window_timer  <= 8'd0;
      window_done   <= 1'b0;
      fb_moving     <= 1'b0;
      fb_moved      <= 1'b0;
      settling      <= 1'b0;
      settle_timer  <= 4'd0;
      count_ready   <= 1'b0;
      count_value   <= 10'd0;
    end else begin
      window_done <= 1'b0;
      count_ready <= 1'b0;

      if (window_start) begin
        window_toggle <= ~window_toggle;
        window_open   <= 1'b1;
        window_timer  <= window_length - 8'd1;
        fb_moving     <= 1'b0;
        settling      <= 1'b0;
      end else if (window_open) begin
        if (window_timer == 8'd0) begin
          window_toggle <= ~window_toggle;
          window_done   <= 1'b1;
          window_open   <= window_repeat;
          window_timer  <= window_length - 8'd1;
          fb_moved      <= fb_moving | tick_change;
          fb_moving     <= 1'b0;
          settling      <= 1'b1;
          settle_timer  <= SETTLE_CYCLES;
        end else begin
          window_timer <= window_timer - 8'd1;
          fb_moving    <= fb_moving | tick_change;
        end
      end

      if (settling && !window_start && !(window_open && window_timer == 8'd0)) begin
        if (settle_timer == 4'd0) begin
          settling    <= 1'b0;
          count_ready <= 1'b1;
          count_value <= (fb_moved && echo_sync[1] == window_toggle) ? fb_snapshot : 10'd0;
        end else begin
          settle_timer <= settle_timer - 4'd1;
        end
      end
    end

  // supply switches, make before break

  logic [2:0] supply_target;

  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n)                 sel <= SUPPLY_MID;
    else if (sel != supply_target) begin
      if ((sel & supply_target) == 3'b000) sel <= sel | supply_target;
      else                                 sel <= supply_target;
    end

  logic supply_steady;
  assign supply_steady = sel == supply_target;

  // registers and sequencer

  state_t     state;
  logic [8:0] timer;
  logic [1:0] after_band;

  logic       manual_trim;
  logic       manual_band;
  logic       auto_relock;
  logic [2:0] band_set;
  logic [4:0] trim_set;
  logic       bad_write;
  logic       lock_flag;
  logic       lol_flag;
  logic [7:0] count_report;

  logic [1:0] band_bit;
  logic [2:0] band_result;
  logic       have_low;
  logic       have_high;
  logic [9:0] count_low;
  logic [9:0] count_high;
  logic [2:0] band_before;

  logic [2:0] trim_bit;
  logic [4:0] trim_result;
  logic       half_up;
  logic [1:0] trip_down;
  logic [1:0] trip_up;
  logic       retried;
  logic       searched_again;
  logic       zero_check;
  logic       trimmed_again;
  logic       count_pending;
  logic       count_off;

  logic [2:0] lock_windows;
  logic signed [7:0] phase_sum;

  logic       restart;
  logic [1:0] write_ratio;

  assign write_ratio = wdata[1:0];

  // bits 7 and 6 of every register are reserved and ignored on write
  logic [1:0] reserved_bits;
  assign reserved_bits = wdata[7:6];
  /* verilator lint_off UNUSEDSIGNAL */
  logic       unused_reserved;
  assign unused_reserved = ^reserved_bits;
  /* verilator lint_on UNUSEDSIGNAL */
  assign restart = write && addr == 3'd0 && (wdata[2] || (write_ratio != 2'd3 && write_ratio != ratio));

  // lock detection arithmetic
  logic signed [10:0] count_error;
  logic signed [11:0] sum_next;
  logic               sum_near;
  logic               window_near;
  logic               window_far;

  assign count_error = $signed({1'b0, count_value}) - 11'sd256;
  assign sum_next    = {{4{phase_sum[7]}}, phase_sum} + {count_error[10], count_error};
  assign sum_near    = sum_next >= -12'sd1 && sum_next <= 12'sd1;
  assign window_near = count_error > -11'sd3 && count_error < 11'sd3;
  assign window_far  = !window_near;

  // lock phase count off by more than two
  logic [9:0] lock_distance;
  assign lock_distance = count_value > LOCK_TARGET ? count_value - LOCK_TARGET : LOCK_TARGET - count_value;

  // band pick distances
  logic [9:0] distance_low;
  logic [9:0] distance_high;
  assign distance_low  = count_low > BAND_TARGET ? count_low - BAND_TARGET : BAND_TARGET - count_low;
  assign distance_high = count_high - BAND_TARGET;

  logic       band_fast;
  logic [2:0] band_kept;
  logic [2:0] band_picked;
  assign band_fast   = count_value > BAND_TARGET;
  assign band_kept   = band_fast ? band_result : band;
  assign band_picked = have_high && band_result != 3'd7 && distance_high < distance_low ?
                       band_result + 3'd1 : band_result;

  logic [1:0] trip_now;
  assign trip_now = hi_sync[1] && !lo_sync[1] ? TRIP_HI :
                    lo_sync[1] && !hi_sync[1] ? TRIP_LO : TRIP_NONE;

  logic [4:0] kept_result;
  logic       keep_bit;
  logic       clear_bit;

  assign keep_bit    = trip_down == TRIP_HI && trip_up == TRIP_LO;
  assign clear_bit   = trip_down == TRIP_LO && trip_up == TRIP_HI;
  assign kept_result = zero_check ? trim_result : trim_result | (5'b00001 << trim_bit);

  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) begin
      state          <= PRESET;
      timer          <= PRESET_CYCLES - 9'd1;
      after_band     <= AFTER_TRIM;
      loop_en        <= 1'b0;
      pump_reset     <= 1'b1;
      vctrl_preset   <= 1'b1;
      ring_start     <= 1'b1;
      supply_target  <= SUPPLY_MID;
      band           <= 3'd4;
      trim           <= 5'b10000;
      ratio          <= 2'd2;
      cal_fail       <= 1'b0;
      cal_done       <= 1'b0;
      manual_trim    <= 1'b0;
      manual_band    <= 1'b0;
      auto_relock    <= 1'b1;
      band_set       <= 3'd4;
      trim_set       <= 5'b10000;
      bad_write      <= 1'b0;
      lock_flag      <= 1'b0;
      lol_flag       <= 1'b0;
      count_report   <= 8'd0;
      window_start   <= 1'b0;
      window_repeat  <= 1'b0;
      window_length  <= BAND_WINDOW;
      band_bit       <= 2'd2;
      band_result    <= 3'd0;
      have_low       <= 1'b0;
      have_high      <= 1'b0;
      count_low      <= 10'd0;
      count_high     <= 10'd0;
      band_before    <= 3'd4;
      trim_bit       <= 3'd4;
      trim_result    <= 5'd0;
      half_up        <= 1'b0;
      trip_down      <= TRIP_NONE;
      trip_up        <= TRIP_NONE;
      retried        <= 1'b0;
      searched_again <= 1'b0;
      zero_check     <= 1'b0;
      trimmed_again  <= 1'b0;
      count_pending  <= 1'b0;
      count_off      <= 1'b0;
      lock_windows   <= 3'd0;
      phase_sum      <= 8'sd0;
    end else begin
      window_start <= 1'b0;

      // register writes
      if (write) begin
        case (addr)
          3'd0: begin
            if (write_ratio == 2'd3) bad_write <= 1'b1;
            else                     ratio     <= write_ratio;
            manual_trim <= wdata[3];
            manual_band <= wdata[4];
            auto_relock <= wdata[5];
          end
          3'd1: begin
            if (wdata[1]) lol_flag  <= 1'b0;
            if (wdata[4]) bad_write <= 1'b0;
          end
          3'd2: band_set <= wdata[2:0];
          3'd3: trim_set <= wdata[4:0];
          default: ;
        endcase
      end

      // latest count, as reported
      if (count_ready && window_length == BAND_WINDOW) begin
        if (count_error > 11'sd127)       count_report <= 8'h7f;
        else if (count_error < -11'sd128) count_report <= 8'h80;
        else                              count_report <= count_error[7:0];
      end

      if (restart) begin
        // open the loop first, the reset gate follows a cycle later
        loop_en       <= 1'b0;
        lock_flag     <= 1'b0;
        cal_done      <= 1'b0;
        window_repeat <= 1'b0;
        trimmed_again <= 1'b0;
        after_band    <= AFTER_TRIM;
        state         <= OPEN_LOOP;
      end else begin
        case (state)
          OPEN_LOOP: begin
            pump_reset    <= 1'b1;
            vctrl_preset  <= 1'b1;
            ring_start    <= 1'b1;
            supply_target <= SUPPLY_MID;
            timer         <= PRESET_CYCLES - 9'd1;
            state         <= PRESET;
          end

          PRESET: begin
            if (after_band == AFTER_TRIM) trim <= manual_trim ? trim_set : 5'b10000;
            if (timer != 9'd0) begin
              timer <= timer - 9'd1;
            end else begin
              ring_start <= 1'b0;
              timer      <= {4'd0, START_CYCLES};
              state      <= RING_WAIT;
            end
          end

          RING_WAIT: begin
            if (timer != 9'd0) begin
              timer <= timer - 9'd1;
            end else if (manual_band) begin
              band  <= band_set;
              state <= BAND_PICK;
            end else begin
              band_before   <= band;
              band_bit      <= 2'd2;
              band_result   <= 3'd0;
              have_low      <= 1'b0;
              have_high     <= 1'b0;
              band          <= 3'd4;
              window_length <= BAND_WINDOW;
              window_repeat <= 1'b0;
              window_start  <= 1'b1;
              state         <= BAND_COUNT;
            end
          end

          BAND_COUNT: begin
            if (count_ready) begin
              if (band_bit == 2'd3) begin
                // band 0, measured because every trial read fast
                count_low <= count_value;
                have_low  <= 1'b1;
                state     <= BAND_PICK;
              end else begin
                if (band_fast) begin
                  count_high <= count_value;
                  have_high  <= 1'b1;
                end else begin
                  count_low <= count_value;
                  have_low  <= 1'b1;
                end
                band_result <= band_kept;
                if (band_bit != 2'd0) begin
                  band         <= band_kept | (3'b001 << (band_bit - 2'd1));
                  band_bit     <= band_bit - 2'd1;
                  window_start <= 1'b1;
                end else if (!have_low && band_fast) begin
                  band         <= 3'd0;
                  band_bit     <= 2'd3;
                  window_start <= 1'b1;
                end else begin
                  state <= BAND_PICK;
                end
              end
            end
          end

          BAND_PICK: begin
            if (!manual_band) band <= band_picked;

            if (after_band == AFTER_RESUME) begin
              half_up       <= 1'b0;
              vctrl_preset  <= 1'b0;
              supply_target <= SUPPLY_HIGH;
              timer         <= 9'd2;
              state         <= TRIM_CLOSE;
            end else if ((after_band == AFTER_TRIM && !manual_trim) ||
                         (after_band == AFTER_FINAL && !trimmed_again && !manual_band &&
                          band_picked != band_before)) begin
              // a final band search that moved the band repeats the trim in the new band
              if (after_band == AFTER_FINAL) trimmed_again <= 1'b1;
              trim_result    <= 5'd0;
              trim_bit       <= 3'd4;
              trim           <= 5'b10000;
              zero_check     <= 1'b0;
              retried        <= 1'b0;
              searched_again <= 1'b0;
              cal_fail       <= 1'b0;
              half_up        <= 1'b0;
              vctrl_preset   <= 1'b0;
              supply_target  <= SUPPLY_HIGH;
              timer          <= 9'd2;
              state          <= TRIM_CLOSE;
            end else begin
              vctrl_preset  <= 1'b0;
              supply_target <= SUPPLY_MID;
              timer         <= 9'd2;
              state         <= RUN_CLOSE;
            end
          end

          // reset gate closed, then released, and only then the loop switch
          TRIM_CLOSE: begin
            pump_reset <= 1'b1;
            if (timer != 9'd0)      timer <= timer - 9'd1;
            else if (supply_steady) state <= TRIM_ENGAGE;
          end

          TRIM_ENGAGE: begin
            if (pump_reset) begin
              pump_reset <= 1'b0;
            end else begin
              loop_en       <= 1'b1;
              window_length <= LOCK_WINDOW;
              window_repeat <= 1'b0;
              window_start  <= 1'b1;
              count_pending <= 1'b1;
              state         <= TRIM_LOCK;
            end
          end

          TRIM_LOCK: begin
            if (window_done) begin
              loop_en <= 1'b0;
              timer   <= 9'd0;
              state   <= TRIM_STEP;
            end
          end

          // loop open, reset gate a cycle later, then the supply step
          TRIM_STEP: begin
            if (timer == 9'd0) begin
              pump_reset <= 1'b1;
              timer      <= 9'd1;
            end else if (timer == 9'd1) begin
              supply_target <= half_up ? SUPPLY_HIGH : SUPPLY_LOW;
              timer         <= 9'd2;
            end else if (timer == 9'd2) begin
              if (supply_steady) timer <= 9'd3;
            end else begin
              pump_reset <= 1'b0;
              timer      <= {3'd0, WATCH_CYCLES - 6'd1};
              state      <= TRIM_WATCH;
            end
          end

          TRIM_WATCH: begin
            if (trip_now != TRIP_NONE || timer == 9'd0) begin
              if (half_up) trip_up   <= trip_now;
              else         trip_down <= trip_now;
              state <= TRIM_HALF_END;
            end else begin
              timer <= timer - 9'd1;
            end
          end

          TRIM_HALF_END: begin
            if (!count_pending) begin
              if (count_off && !searched_again && !manual_band) begin
                // the trial code pulled the ring out of its band
                searched_again <= 1'b1;
                after_band     <= AFTER_RESUME;
                state          <= OPEN_LOOP;
              end else if (!half_up) begin
                half_up <= 1'b1;
                timer   <= 9'd2;
                state   <= TRIM_CLOSE;
              end else begin
                state <= TRIM_DECIDE;
              end
              count_off <= 1'b0;
            end
          end

          TRIM_DECIDE: begin
            half_up <= 1'b0;
            timer   <= 9'd2;
            if (!keep_bit && !clear_bit && !retried) begin
              retried <= 1'b1;
              state   <= TRIM_CLOSE;
            end else begin
              retried        <= 1'b0;
              searched_again <= 1'b0;
              if (keep_bit) trim_result <= kept_result;
              if (!zero_check && trim_bit != 3'd0) begin
                trim_bit <= trim_bit - 3'd1;
                trim     <= (keep_bit ? kept_result : trim_result) | (5'b00001 << (trim_bit - 3'd1));
                state    <= TRIM_CLOSE;
              end else if (!zero_check && !keep_bit && trim_result == 5'd0) begin
                // 00000 has not been measured yet, and this measurement is the last decision
                zero_check <= 1'b1;
                trim       <= 5'd0;
                state      <= TRIM_CLOSE;
              end else begin
                if ((kept_result == 5'b11111 && keep_bit) || (trim_result == 5'd0 && !keep_bit)) begin
                  cal_fail <= 1'b1;
                  trim     <= 5'b10000;
                end else begin
                  trim <= keep_bit ? kept_result : trim_result;
                end
                after_band <= AFTER_FINAL;
                if (manual_band) begin
                  supply_target <= SUPPLY_MID;
                  state         <= RUN_CLOSE;
                end else begin
                  state <= OPEN_LOOP;
                end
              end
            end
          end

          RUN_CLOSE: begin
            pump_reset <= 1'b1;
            if (timer != 9'd0)      timer <= timer - 9'd1;
            else if (supply_steady) state <= RUN_ENGAGE;
          end

          RUN_ENGAGE: begin
            if (pump_reset) begin
              pump_reset <= 1'b0;
            end else begin
              loop_en       <= 1'b1;
              cal_done      <= 1'b1;
              lock_windows  <= 3'd0;
              phase_sum     <= 8'sd0;
              window_length <= BAND_WINDOW;
              window_repeat <= 1'b1;
              window_start  <= 1'b1;
              state         <= RUN;
            end
          end

          RUN: begin
            if (ref_lost_hold || (count_ready && lock_flag && (!sum_near || window_far))) begin
              lock_flag    <= 1'b0;
              lol_flag     <= 1'b1;
              lock_windows <= 3'd0;
              phase_sum    <= 8'sd0;
              if (auto_relock) begin
                loop_en       <= 1'b0;
                cal_done      <= 1'b0;
                window_repeat <= 1'b0;
                after_band    <= AFTER_TRIM;
                trimmed_again <= 1'b0;
                state         <= OPEN_LOOP;
              end else if (ref_lost_hold) begin
                // the window that spans the outage is thrown away
                window_start <= 1'b1;
              end
            end else if (count_ready) begin
              if (lock_flag) begin
                phase_sum <= sum_next[7:0];
              end else if (sum_near && window_near) begin
                phase_sum <= sum_next[7:0];
                if (lock_windows == 3'd3) lock_flag <= 1'b1;
                else                      lock_windows <= lock_windows + 3'd1;
              end else begin
                phase_sum    <= 8'sd0;
                lock_windows <= 3'd0;
              end
            end
          end

          default: state <= OPEN_LOOP;
        endcase
      end

      // lock phase count, checked when the half ends
      if (count_ready && count_pending && state != RUN) begin
        count_pending <= 1'b0;
        count_off     <= lock_distance > 10'd2;
      end
    end

  always_ff @(posedge clk_logic or negedge logic_rst_n)
    if (!logic_rst_n) watch_armed <= 1'b0;
    else              watch_armed <= state == RUN;

  // outputs

  assign lock = lock_flag & ~ref_lost_hold;
  assign lol  = lol_flag | ref_lost_hold;

  logic [2:0] status_state;
  always_comb
    case (state)
      OPEN_LOOP, PRESET, RING_WAIT:                       status_state = 3'd0;
      BAND_COUNT, BAND_PICK:                              status_state = 3'd1;
      TRIM_CLOSE, TRIM_ENGAGE, TRIM_LOCK:                 status_state = 3'd2;
      TRIM_STEP, TRIM_WATCH, TRIM_HALF_END, TRIM_DECIDE:  status_state = 3'd3;
      default:                                            status_state = 3'd4;
    endcase

  always_comb
    case (addr)
      3'd0:    rdata = {2'b00, auto_relock, manual_band, manual_trim, 1'b0, ratio};
      3'd1:    rdata = {status_state, bad_write, cal_done, cal_fail, lol, lock};
      3'd2:    rdata = {5'd0, band_set};
      3'd3:    rdata = {3'd0, trim_set};
      3'd4:    rdata = {5'd0, band};
      3'd5:    rdata = {3'd0, trim};
      3'd6:    rdata = count_report;
      default: rdata = DESIGN_ID;
    endcase

endmodule

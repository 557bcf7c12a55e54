module stave_ctrl (
    input  logic         clk,
    input  logic         clk200,
    input  logic         rst_n,
    input  logic [7:0]   code,
    input  logic [3:0]   addr,
    input  logic [7:0]   wdata,
    input  logic         we,
    output logic [7:0]   rdata,
    output logic [6:0]   coarse,
    output logic [21:0]  fine,
    output logic         fb_rst,
    output logic         lock
);

  // register map
  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_WINDOW     = 4'd1;
  localparam logic [3:0] ADDR_KP         = 4'd2;
  localparam logic [3:0] ADDR_KI         = 4'd3;
  localparam logic [3:0] ADDR_LOCK_COUNT = 4'd4;
  localparam logic [3:0] ADDR_LOL_COUNT  = 4'd5;
  localparam logic [3:0] ADDR_BAND       = 4'd6;
  localparam logic [3:0] ADDR_FINE_HI    = 4'd7;
  localparam logic [3:0] ADDR_FINE_LO    = 4'd8;
  localparam logic [3:0] ADDR_NORM       = 4'd9;
  localparam logic [3:0] ADDR_STATUS     = 4'd10;
  localparam logic [3:0] ADDR_CODE       = 4'd11;
  localparam logic [3:0] ADDR_LOCK_GAIN  = 4'd12;

  // KP counts 2^-10 LSB and KI 2^-16 LSB of fine word per half step of error,
  // and NORM (64 = 1.0) scales both. 207 and 195 are the plan's a and b at a
  // 10 ps step and a 70 kHz fine LSB, where six steps take 41.1 cycles at an
  // offset of one LSB.
  localparam logic [7:0] KP_NOMINAL = 8'd207;
  localparam logic [7:0] KI_NOMINAL = 8'd195;

  // In lock the detector acts as a one-bit detector whose gain is about
  // 0.4 x step / sigma of the linear one. LOCK_GAIN starts the lock gain at
  // 0.31, where the adaptation settles with the budget's 1 ps at a 10 ps step
  // and a 70 kHz LSB, and bounds it to an eighth and eight times that start.
  // On the model bench it settles at 0.11 to 0.15 at slow with half the
  // budget's noise and at 1.09 to 1.19 at fast with twice the noise, where it
  // wanders up to 1.39. Four times the start clipped it there at 1.25.
  localparam logic [7:0] LOCK_GAIN_NOMINAL = 8'd20;

  // Normalisation: NORM = 64 N / 41.14, where 1/N is the mean of the eight
  // sweeps' reciprocal counts. Each reciprocal is taken as 2^16 / count, so
  // NORM = 2^25 / 41.14 / (their sum).
  localparam logic [20:0] NORM_DIVIDEND = 21'd815591;

  // sequencer states, read in STATUS
  localparam logic [2:0] STATE_RESET     = 3'd0;
  localparam logic [2:0] STATE_START     = 3'd1;
  localparam logic [2:0] STATE_BAND      = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE   = 3'd3;
  localparam logic [2:0] STATE_NORMALISE = 3'd4;
  localparam logic [2:0] STATE_TRACK     = 3'd5;
  localparam logic [2:0] STATE_HALT      = 3'd6;

  // band-search steps
  localparam logic [1:0] BAND_SETTLE  = 2'd0;
  localparam logic [1:0] BAND_MEASURE = 2'd1;
  localparam logic [1:0] BAND_WAIT    = 2'd2;

  // acquisition steps
  localparam logic [1:0] ACQUIRE_ALIGN   = 2'd0;
  localparam logic [1:0] ACQUIRE_RELEASE = 2'd1;
  localparam logic [1:0] ACQUIRE_PULL    = 2'd2;
  localparam logic [1:0] ACQUIRE_SETTLE  = 2'd3;

  // normalisation steps
  localparam logic [2:0] SWEEP_POSITION   = 3'd0;
  localparam logic [2:0] SWEEP_FALL_START = 3'd1;
  localparam logic [2:0] SWEEP_FALL       = 3'd2;
  localparam logic [2:0] SWEEP_RISE_START = 3'd3;
  localparam logic [2:0] SWEEP_RISE       = 3'd4;
  localparam logic [2:0] SWEEP_RETURN     = 3'd5;
  localparam logic [2:0] SWEEP_FINISH     = 3'd6;

  // sequencer timing in reference cycles
  localparam int START_CYCLES       = 80;
  localparam int BAND_SETTLE_CYCLES = 2;
  localparam int BAND_WAIT_CYCLES   = 16;
  localparam int ALIGN_CYCLES       = 4;
  localparam int RELEASE_CYCLES     = 2;
  localparam int CALM_CYCLES        = 64;
  localparam int ACQUIRE_TIMEOUT    = 1600;
  localparam int ACQUIRE_RETRIES    = 2;
  localparam int SWEEP_TIMEOUT      = 255;
  localparam int SWEEPS             = 8;

  // integrator: 7 integer and 22 fractional bits, so the scaled integral step
  // in lock, under 2^-10 LSB at the fast corner, still moves it; the top 10
  // fractional bits feed the sigma-delta
  localparam int FRACTION = 22;
  localparam int WORD_BITS = 7 + FRACTION;
  localparam logic signed [31:0] WORD_MAX = (32'sd128 <<< FRACTION) - (32'sd1 <<< (FRACTION - 10));
  localparam logic signed [31:0] WORD_MID = 32'sd64 <<< FRACTION;
  localparam logic signed [31:0] WORD_LSB = 32'sd1 <<< FRACTION;

  // Lock gain adaptation. The fine word carries a square wave of period four
  // cycles, +D for two and -D for two. Because the bank switches half a cycle
  // before the detector samples, it reaches the detector as a phase square
  // wave of D/2 LSB-cycles at 10 MHz, where the loop hardly follows it, in
  // phase with the word's own sign at the edge that reads the code. D is
  // DITHER_SCALE times the scaled proportional step, so the phase amplitude is
  // 0.12 steps times the lock gain whatever the corner, about 0.3 of the rms
  // noise at the detector once the gain has settled. Each cycle in lock the
  // dither's sign is compared with the code (4 above, 3 below the lock point):
  // an agreement lowers the lock gain by (1 - T) 2^-ADAPT_SHIFT of itself and
  // a disagreement raises it by (1 + T) 2^-ADAPT_SHIFT, so it settles where
  // agreements outnumber disagreements by T, which is where the one-bit
  // detector's gain times the lock gain equals the linear gain.
  // The scale and T = ADAPT_TARGET / 64 were set on a cycle model of this loop
  // with Gaussian noise at the detector: the closed-loop bandwidth came to 450
  // to 566 kHz with 0.5, 1 and 2 ps of noise at steps of 7, 10 and 13.5 ps and
  // fine LSBs of 60 to 85 kHz. A larger dither compresses the detector's gain
  // at the largest noise and the smallest step (388 kHz at scale 12), and a
  // smaller one is swamped by the sigma-delta's quantisation at the smallest
  // noise (379 kHz at scale 6). The gain settles within about 5,000 cycles of
  // lock and then wanders by about 5% rms. On the model bench (budget's noise,
  // half and twice) T = 17 gave 511, 610 and 588 kHz at tt, and T = 15 gave
  // 472, 402 and 479 kHz at tt, 468, 507 and 510 at slow and 499 and 504 at
  // fast, so T is 16, near the middle of the row.
  localparam int DITHER_SCALE   = 8;
  localparam int ADAPT_TARGET   = 16;
  localparam int ADAPT_SHIFT    = 9;
  localparam int GAIN_FRACTION  = 22;
  localparam int GAIN_BITS      = 5 + GAIN_FRACTION;

  // registers
  logic [6:0] ctrl;
  logic [7:0] window;
  logic [7:0] kp;
  logic [7:0] ki;
  logic [7:0] lock_count;
  logic [7:0] lol_count;
  logic [6:0] band;
  logic [7:0] norm;
  logic [7:0] lock_gain_start;

  logic enable, auto_relock, manual_band, freeze, preset, adapt, hold_gain;
  assign enable      = ctrl[0];
  assign auto_relock = ctrl[1];
  assign manual_band = ctrl[2];
  assign freeze      = ctrl[3];
  assign preset      = ctrl[4];
  assign adapt       = ctrl[5];
  assign hold_gain   = ctrl[6];

  logic [2:0] state;
  logic [3:0] last_count;
  logic       loss_of_lock, no_band, cal_fail, acquire_fail;
  logic [WORD_BITS-1:0] integrator;
  logic [16:0] fine_word;
  logic [6:0]  fine_code;
  logic [GAIN_BITS-1:0] lock_gain;

  // phase error in half steps: count ones, e = 2 count - 7
  logic [3:0] count;
  always_comb begin
    count = 4'd0;
    for (int i = 0; i < 8; i++) count = count + {3'd0, code[i]};
  end

  logic in_window, saturated;
  assign in_window = count == 4'd3 || count == 4'd4;
  assign saturated = count == 4'd0 || count == 4'd8;

  // writes
  logic tracking, fine_writable, write_fine_hi, write_fine_lo, load_integrator;
  assign tracking        = state == STATE_TRACK;
  assign fine_writable   = state == STATE_RESET || state == STATE_START || state == STATE_HALT || freeze;
  assign write_fine_hi   = we && addr == ADDR_FINE_HI;
  assign write_fine_lo   = we && addr == ADDR_FINE_LO;
  assign load_integrator = fine_writable && (write_fine_hi || write_fine_lo);

  logic       band_found, norm_found;
  logic [6:0] band_result;
  logic [7:0] norm_result;
  logic       norm_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl            <= 7'h21;
      window          <= 8'd8;
      kp              <= KP_NOMINAL;
      ki              <= KI_NOMINAL;
      lock_count      <= 8'd64;
      lol_count       <= 8'd8;
      band            <= 7'd64;
      norm            <= 8'd64;
      lock_gain_start <= LOCK_GAIN_NOMINAL;
    end else begin
      if (we) begin
        case (addr)
          ADDR_CTRL:       ctrl            <= wdata[6:0];
          ADDR_WINDOW:     window          <= wdata;
          ADDR_KP:         kp              <= wdata;
          ADDR_KI:         ki              <= wdata;
          ADDR_LOCK_COUNT: lock_count      <= wdata;
          ADDR_LOL_COUNT:  lol_count       <= wdata;
          ADDR_BAND:       band            <= wdata[6:0];
          ADDR_NORM:       norm            <= wdata;
          ADDR_LOCK_GAIN:  lock_gain_start <= wdata;
          default: ;
        endcase
      end
      // the sequencer's own results win over a write in the same cycle
      if (band_found) band <= band_result;
      if (norm_found) norm <= norm_result;
    end
  end

  // Read port, registered. Each cycle that addr selects FINE_HI also keeps
  // the integrator's fractional byte, and FINE_LO reads that copy, so a read
  // of FINE_HI and then FINE_LO gives one value of a moving integrator.
  logic [7:0] fine_low_read;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata         <= 8'd0;
      fine_low_read <= 8'd0;
    end else begin
      if (addr == ADDR_FINE_HI) fine_low_read <= integrator[FRACTION-1:FRACTION-8];
      case (addr)
        ADDR_CTRL:       rdata <= {1'b0, ctrl};
        ADDR_WINDOW:     rdata <= window;
        ADDR_KP:         rdata <= kp;
        ADDR_KI:         rdata <= ki;
        ADDR_LOCK_COUNT: rdata <= lock_count;
        ADDR_LOL_COUNT:  rdata <= lol_count;
        ADDR_BAND:       rdata <= {1'b0, band};
        ADDR_FINE_HI:    rdata <= {1'b0, integrator[WORD_BITS-1:FRACTION]};
        ADDR_FINE_LO:    rdata <= fine_low_read;
        ADDR_NORM:       rdata <= norm;
        ADDR_STATUS:     rdata <= {acquire_fail, cal_fail, no_band, loss_of_lock, lock, state};
        ADDR_CODE:       rdata <= {4'd0, last_count};
        ADDR_LOCK_GAIN:  rdata <= lock_gain_start;
        default:         rdata <= 8'd0;
      endcase
    end
  end

  // Band-search counter in the clk200 domain: the window's enable crosses in
  // through two flops, and the done flag crosses back through two more, so
  // the count is stable whenever the clk side reads it. rst_n needs no
  // synchroniser here, because every flop of this domain holds its reset
  // value while measure is low; the clk domain takes rst_n released in step
  // with clk.
  logic        measure;
  logic        measure_meta, measure_sync, measure_last, measure_done;
  logic [15:0] edges;

  always_ff @(posedge clk200 or negedge rst_n) begin
    if (!rst_n) begin
      measure_meta <= 1'b0;
      measure_sync <= 1'b0;
      measure_last <= 1'b0;
      measure_done <= 1'b0;
      edges        <= 16'd0;
    end else begin
      measure_meta <= measure;
      measure_sync <= measure_meta;
      measure_last <= measure_sync;
      if (measure_sync && !measure_last) edges <= 16'd1;
      else if (measure_sync) edges <= edges + 16'd1;
      if (measure_sync) measure_done <= 1'b0;
      else if (measure_last) measure_done <= 1'b1;
    end
  end

  logic done_meta, done_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_meta <= 1'b0;
      done_sync <= 1'b0;
    end else begin
      done_meta <= measure_done;
      done_sync <= done_meta;
    end
  end

  // band-search target: 30 / 6 clk200 edges a reference cycle
  logic [3:0]  window_bits;
  logic [12:0] window_cycles;
  logic [15:0] target, margin;
  assign window_bits   = window > 8'd12 ? 4'd12 : window[3:0];
  assign window_cycles = 13'd1 << window_bits;
  assign target        = 16'd5 << window_bits;
  assign margin        = 16'((19'(target) * 19'd5) >> 11);

  // sequencer
  logic [1:0]  band_step, acquire_step;
  logic [2:0]  sweep_step;
  logic [3:0]  trial;
  logic [6:0]  trial_band, search_band, best_band;
  logic [15:0] best_distance, best_edges;
  logic [12:0] timer;
  logic [10:0] acquire_timer;
  logic [6:0]  calm;
  logic [1:0]  retries;
  logic [7:0]  sweep_cycles;
  logic [3:0]  sweeps_done;
  logic [7:0]  saturated_cycles;
  logic        lock_seen, loss_armed;
  logic [10:0] track_cycles;
  logic        done_cleared;
  logic [7:0]  sweep_count [0:SWEEPS-1];
  logic        divide_busy, divide_final, divide_done;
  logic [3:0]  divided;
  logic [20:0] quotient;

  logic [15:0] measured, distance;
  assign measured = done_sync && done_cleared ? edges : 16'd0;
  assign distance = measured > target ? measured - target : target - measured;

  logic enter_track, restart, trial_valid, window_over;
  assign enter_track = enable && preset && (state == STATE_RESET || state == STATE_START);
  assign restart     = state == STATE_RESET && enable && !preset;

  // trials 0 to 6 are the binary search from the MSB; 7, 8 and 9 count its
  // result and the bands below and above it, which exist unless at an end
  always_comb begin
    trial_band  = search_band | (7'd64 >> trial);
    trial_valid = 1'b1;
    if (trial == 4'd7) trial_band = search_band;
    if (trial == 4'd8) begin
      trial_band  = search_band - 7'd1;
      trial_valid = search_band != 7'd0;
    end
    if (trial == 4'd9) begin
      trial_band  = search_band + 7'd1;
      trial_valid = search_band != 7'd127;
    end
  end
  assign window_over = timer + 13'd1 >= window_cycles;

  // a band too fast counts more clk200 edges than the target
  logic too_fast;
  assign too_fast = measured > target;

  // No band is found when the slowest band is still too fast, or the fastest
  // still too slow, by more than the margin. The margin of 5 / 2048 of the
  // target (3 counts, 2.8 MHz, at WINDOW 8) lies under the fine bank's least
  // half span of 3.3 MHz at slow, so an edge band that the search lets
  // through is within the fine bank's reach.
  logic out_of_reach;
  assign out_of_reach = best_band == 7'd127 && best_edges > target + margin
                     || best_band == 7'd0 && best_edges + margin < target;

  logic sweep_over;
  assign sweep_over = sweep_cycles == 8'(SWEEP_TIMEOUT);

  // NORM rounded from the doubled quotient, which must give 16 to 255 (0.25 to 4)
  assign norm_valid = quotient >= 21'd31 && quotient <= 21'd510;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= STATE_RESET;
      fb_rst           <= 1'b1;
      coarse           <= 7'd64;
      measure          <= 1'b0;
      band_step        <= BAND_SETTLE;
      acquire_step     <= ACQUIRE_ALIGN;
      sweep_step       <= SWEEP_POSITION;
      trial            <= 4'd0;
      search_band      <= 7'd0;
      best_band        <= 7'd0;
      best_distance    <= 16'd0;
      best_edges       <= 16'd0;
      timer            <= 13'd0;
      acquire_timer    <= 11'd0;
      calm             <= 7'd0;
      retries          <= 2'd0;
      sweep_cycles     <= 8'd0;
      sweeps_done      <= 4'd0;
      band_found       <= 1'b0;
      band_result      <= 7'd0;
      norm_found       <= 1'b0;
      norm_result      <= 8'd64;
      done_cleared     <= 1'b0;
      no_band          <= 1'b0;
      cal_fail         <= 1'b0;
      acquire_fail     <= 1'b0;
      loss_of_lock     <= 1'b0;
      for (int i = 0; i < SWEEPS; i++) sweep_count[i] <= 8'd0;
    end else begin
      band_found <= 1'b0;
      norm_found <= 1'b0;
      timer      <= timer + 13'd1;

      if (!enable && state != STATE_RESET) begin
        state   <= STATE_RESET;
        fb_rst  <= 1'b1;
        coarse  <= 7'd64;
        measure <= 1'b0;
      end else if (enter_track) begin
        state        <= STATE_TRACK;
        fb_rst       <= 1'b0;
        coarse       <= band;
        no_band      <= 1'b0;
        cal_fail     <= 1'b0;
        acquire_fail <= 1'b0;
        loss_of_lock <= 1'b0;
      end else begin
        case (state)
          STATE_RESET: if (restart) begin
            state        <= STATE_START;
            timer        <= 13'd0;
            retries      <= 2'd0;
            no_band      <= 1'b0;
            cal_fail     <= 1'b0;
            acquire_fail <= 1'b0;
            loss_of_lock <= 1'b0;
          end

          STATE_START: if (timer + 13'd1 >= 13'(START_CYCLES)) begin
            state       <= STATE_BAND;
            band_step   <= BAND_SETTLE;
            trial       <= 4'd0;
            search_band <= 7'd0;
            timer       <= 13'd0;
          end

          STATE_BAND: begin
            fb_rst <= 1'b1;
            if (manual_band) begin
              state         <= STATE_ACQUIRE;
              measure       <= 1'b0;
              acquire_step  <= ACQUIRE_ALIGN;
              coarse        <= band;
              timer         <= 13'd0;
              acquire_timer <= 11'd0;
            end else if (trial == 4'd10) begin
              // the band above the search's result is counted or skipped
              coarse  <= best_band;
              measure <= 1'b0;
              timer   <= 13'd0;
              if (out_of_reach) begin
                state   <= STATE_HALT;
                no_band <= 1'b1;
              end else begin
                state         <= STATE_ACQUIRE;
                acquire_step  <= ACQUIRE_ALIGN;
                acquire_timer <= 11'd0;
                band_found    <= 1'b1;
                band_result   <= best_band;
              end
            end else if (!trial_valid) begin
              trial <= trial + 4'd1;
            end else begin
              coarse <= trial_band;
              case (band_step)
                BAND_SETTLE: begin
                  done_cleared <= 1'b0;
                  if (timer + 13'd1 >= 13'(BAND_SETTLE_CYCLES)) begin
                    band_step <= BAND_MEASURE;
                    measure   <= 1'b1;
                    timer     <= 13'd0;
                  end
                end

                BAND_MEASURE: begin
                  if (!done_sync) done_cleared <= 1'b1;
                  if (window_over) begin
                    band_step <= BAND_WAIT;
                    measure   <= 1'b0;
                    timer     <= 13'd0;
                  end
                end

                // the done flag of the last window must have dropped before
                // this one counts, and without clk200 the count reads 0
                default: begin
                  if (!done_sync) done_cleared <= 1'b1;
                  if (done_sync && done_cleared || timer + 13'd1 >= 13'(BAND_WAIT_CYCLES)) begin
                    band_step <= BAND_SETTLE;
                    timer     <= 13'd0;
                    trial     <= trial + 4'd1;
                    if (trial < 4'd7) begin
                      if (too_fast) search_band <= trial_band;
                    end else if (trial == 4'd7 || distance < best_distance) begin
                      best_band     <= trial_band;
                      best_distance <= distance;
                      best_edges    <= measured;
                    end
                  end
                end
              endcase
            end
          end

          STATE_ACQUIRE: begin
            acquire_timer <= acquire_timer + 11'd1;

            // The time-out is judged on the registered timer ahead of the
            // attempt's steps and wins over a step that ends in the same cycle,
            // so every attempt lasts exactly ACQUIRE_TIMEOUT cycles.
            if (acquire_timer + 11'd1 >= 11'(ACQUIRE_TIMEOUT)) begin
              timer <= 13'd0;
              if (retries == 2'(ACQUIRE_RETRIES)) begin
                state        <= STATE_HALT;
                fb_rst       <= 1'b1;
                acquire_fail <= 1'b1;
              end else begin
                state       <= STATE_BAND;
                fb_rst      <= 1'b1;
                retries     <= retries + 2'd1;
                band_step   <= BAND_SETTLE;
                trial       <= 4'd0;
                search_band <= 7'd0;
              end
            end else begin
              case (acquire_step)
                ACQUIRE_ALIGN: begin
                  fb_rst <= 1'b1;
                  if (timer + 13'd1 >= 13'(ALIGN_CYCLES)) begin
                    acquire_step <= ACQUIRE_RELEASE;
                    fb_rst       <= 1'b0;
                    timer        <= 13'd0;
                  end
                end

                ACQUIRE_RELEASE: if (timer + 13'd1 >= 13'(RELEASE_CYCLES)) begin
                  acquire_step <= ACQUIRE_PULL;
                  calm         <= 7'd0;
                end

                ACQUIRE_PULL: begin
                  calm <= saturated ? 7'd0 : calm + 7'd1;
                  if (!saturated && calm + 7'd1 >= 7'(CALM_CYCLES)) begin
                    acquire_step <= ACQUIRE_SETTLE;
                    calm         <= 7'd0;
                  end
                end

                default: begin
                  calm <= calm + 7'd1;
                  if (saturated) begin
                    acquire_step <= ACQUIRE_PULL;
                    calm         <= 7'd0;
                  end else if (calm + 7'd1 >= 7'(CALM_CYCLES)) begin
                    state        <= STATE_NORMALISE;
                    cal_fail     <= 1'b0;
                    sweep_step   <= SWEEP_POSITION;
                    sweep_cycles <= 8'd0;
                    sweeps_done  <= 4'd0;
                  end
                end
              endcase
            end
          end

          STATE_NORMALISE: begin
            sweep_cycles <= sweep_cycles + 8'd1;
            case (sweep_step)
              SWEEP_POSITION: if (count >= 4'd7) begin
                sweep_step   <= SWEEP_FALL_START;
                sweep_cycles <= 8'd0;
              end

              SWEEP_FALL_START: if (count <= 4'd6) begin
                sweep_step   <= SWEEP_FALL;
                sweep_cycles <= 8'd0;
              end

              SWEEP_FALL: if (count == 4'd0) begin
                sweep_step                    <= SWEEP_RISE_START;
                sweep_count[sweeps_done[2:0]] <= sweep_cycles + 8'd1;
                sweeps_done                   <= sweeps_done + 4'd1;
                sweep_cycles                  <= 8'd0;
              end

              SWEEP_RISE_START: if (count >= 4'd1) begin
                sweep_step   <= SWEEP_RISE;
                sweep_cycles <= 8'd0;
              end

              SWEEP_RISE: if (count >= 4'd7) begin
                sweep_step                    <= sweeps_done + 4'd1 == 4'(SWEEPS) ? SWEEP_RETURN : SWEEP_FALL_START;
                sweep_count[sweeps_done[2:0]] <= sweep_cycles + 8'd1;
                sweeps_done                   <= sweeps_done + 4'd1;
                sweep_cycles                  <= 8'd0;
              end

              SWEEP_RETURN: if (count <= 4'd3) begin
                sweep_step   <= SWEEP_FINISH;
                sweep_cycles <= 8'd0;
              end

              default: if (divide_done) begin
                state       <= STATE_TRACK;
                cal_fail    <= !norm_valid;
                norm_found  <= 1'b1;
                norm_result <= norm_valid ? 8'((quotient + 21'd1) >> 1) : 8'd64;
              end
            endcase

            // a sweep that never ends leaves the default gains
            if (sweep_step != SWEEP_FINISH && sweep_over) begin
              state       <= STATE_TRACK;
              cal_fail    <= 1'b1;
              norm_found  <= 1'b1;
              norm_result <= 8'd64;
            end
          end

          STATE_TRACK: begin
            // nine bits, because the filter stays at 255 while loss of lock waits to be armed
            if (loss_armed && saturated && {1'b0, saturated_cycles} + 9'd1 >= {1'b0, lol_count}) begin
              loss_of_lock <= 1'b1;
              if (auto_relock) begin
                state       <= STATE_BAND;
                fb_rst      <= 1'b1;
                band_step   <= BAND_SETTLE;
                trial       <= 4'd0;
                search_band <= 7'd0;
                retries     <= 2'd0;
                timer       <= 13'd0;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // loss-of-lock filter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) saturated_cycles <= 8'd0;
    else if (tracking && saturated) saturated_cycles <= saturated_cycles == 8'hff ? 8'hff : saturated_cycles + 8'd1;
    else saturated_cycles <= 8'd0;
  end

  // Loss of lock is armed once the lock flag has been up in this visit to
  // TRACK, or after ACQUIRE_TIMEOUT cycles in TRACK when it never was, so
  // that a preset or a CAL_FAIL entry at a saturated code is not taken for a
  // lost lock while a lock that never comes is still flagged.
  assign loss_armed = lock || lock_seen || track_cycles == 11'(ACQUIRE_TIMEOUT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_seen    <= 1'b0;
      track_cycles <= 11'd0;
    end else if (!tracking || enter_track) begin
      lock_seen    <= 1'b0;
      track_cycles <= 11'd0;
    end else begin
      if (lock) lock_seen <= 1'b1;
      if (track_cycles != 11'(ACQUIRE_TIMEOUT)) track_cycles <= track_cycles + 11'd1;
    end
  end

  // serial divider for the normalisation: the reciprocal of each sweep count
  // while the next sweep runs, then the doubled quotient that gives NORM
  logic [20:0] remainder, divisor, quotient_next;
  logic [4:0]  divide_bits;
  logic [19:0] reciprocal_sum;
  logic [21:0] difference;
  logic        normalising;
  assign normalising   = state == STATE_NORMALISE;
  assign difference    = {remainder, quotient[20]} - {1'b0, divisor};
  assign quotient_next = {quotient[19:0], !difference[21]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder      <= 21'd0;
      quotient       <= 21'd0;
      divisor        <= 21'd1;
      divide_bits    <= 5'd0;
      divide_busy    <= 1'b0;
      divide_final   <= 1'b0;
      divide_done    <= 1'b0;
      divided        <= 4'd0;
      reciprocal_sum <= 20'd0;
    end else if (!normalising) begin
      divide_busy    <= 1'b0;
      divide_final   <= 1'b0;
      divide_done    <= 1'b0;
      divided        <= 4'd0;
      reciprocal_sum <= 20'd0;
      divide_bits    <= 5'd0;
    end else if (divide_busy) begin
      remainder   <= difference[21] ? {remainder[19:0], quotient[20]} : difference[20:0];
      quotient    <= quotient_next;
      divide_bits <= divide_bits - 5'd1;
      if (divide_bits == 5'd1) begin
        divide_busy <= 1'b0;
        if (divide_final) divide_done <= 1'b1;
        else reciprocal_sum <= reciprocal_sum + quotient_next[19:0];
      end
    end else if (!divide_final) begin
      if (divided < sweeps_done) begin
        remainder   <= 21'd0;
        quotient    <= 21'h10000;
        divisor     <= {13'd0, sweep_count[divided[2:0]]};
        divide_bits <= 5'd21;
        divide_busy <= 1'b1;
        divided     <= divided + 4'd1;
      end else if (divided == 4'(SWEEPS)) begin
        remainder    <= 21'd0;
        quotient     <= {NORM_DIVIDEND[19:0], 1'b0};
        divisor      <= {1'b0, reciprocal_sum};
        divide_bits  <= 5'd21;
        divide_busy  <= 1'b1;
        divide_final <= 1'b1;
      end
    end
  end

  // Gains. The scaled products carry a 31st bit because eight times a
  // LOCK_GAIN of 255 reaches a lock gain of 31.9.
  logic [15:0] kp_gain, ki_gain;
  logic [30:0] kp_scaled, ki_scaled;
  logic [14:0] gain_q10;
  assign gain_q10 = lock_gain[GAIN_BITS-1:GAIN_FRACTION-10];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_gain   <= 16'(KP_NOMINAL) * 16'd64;
      ki_gain   <= 16'(KI_NOMINAL) * 16'd64;
      kp_scaled <= 31'd0;
      ki_scaled <= 31'd0;
    end else begin
      kp_gain   <= 16'(kp) * 16'(norm);
      ki_gain   <= 16'(ki) * 16'(norm);
      kp_scaled <= 31'(kp_gain) * 31'(gain_q10);
      ki_scaled <= 31'(ki_gain) * 31'(gain_q10);
    end
  end

  // loop modes
  logic hold_mid, run_loop, acquisition, scaled, dithering;
  logic signed [31:0] offset;
  assign hold_mid    = state == STATE_RESET || state == STATE_START || state == STATE_BAND;
  assign run_loop    = !freeze && (tracking || normalising && sweep_step == SWEEP_FINISH
                                   || state == STATE_ACQUIRE && acquire_step >= ACQUIRE_PULL);
  assign acquisition = state == STATE_ACQUIRE && acquire_step == ACQUIRE_PULL;
  assign scaled      = tracking && lock && in_window;
  assign dithering   = scaled && (adapt || hold_gain) && !freeze;

  always_comb begin
    offset = 32'sd0;
    if (normalising) begin
      case (sweep_step)
        SWEEP_POSITION, SWEEP_RISE_START, SWEEP_RISE: offset = -WORD_LSB;
        SWEEP_FALL_START, SWEEP_FALL, SWEEP_RETURN:   offset = WORD_LSB;
        default: ;
      endcase
    end
  end

  // Gains in 2^-22 LSB per half step, one pair for each class of code: the
  // saturated codes 0 and 8, the lock window's 3 and 4, and the rest.
  // Acquisition runs at a x 4 and b x 16, and at a x 16 while the detector is
  // saturated: from a phase error of several ns the integrator alone
  // overshoots and rings for up to 55 us, while the larger proportional step
  // holds the phase at the edge of the detector's range as the integrator
  // comes down. a x 32 oversteps the range at the fast corner before
  // normalisation. Each pair depends on registered state alone.
  logic signed [31:0] proportional_locked, integral_locked, proportional_unscaled, integral_unscaled;
  logic signed [31:0] proportional_saturated, integral_saturated, proportional_window, integral_window;
  logic signed [31:0] proportional_middle, integral_middle;
  logic               locked_gains;
  assign proportional_locked   = $signed({5'd0, kp_scaled[30:4]});
  assign integral_locked       = $signed({11'd0, ki_scaled[30:10]});
  assign proportional_unscaled = $signed({10'd0, kp_gain, 6'd0});
  assign integral_unscaled     = $signed({16'd0, ki_gain});
  assign locked_gains          = tracking && lock;

  always_comb begin
    if (acquisition) begin
      proportional_saturated = $signed({6'd0, kp_gain, 10'd0});
      proportional_middle    = $signed({8'd0, kp_gain, 8'd0});
      integral_middle        = $signed({12'd0, ki_gain, 4'd0});
      proportional_window    = proportional_middle;
      integral_window        = integral_middle;
    end else begin
      proportional_saturated = proportional_unscaled;
      proportional_middle    = proportional_unscaled;
      integral_middle        = integral_unscaled;
      proportional_window    = locked_gains ? proportional_locked : proportional_unscaled;
      integral_window        = locked_gains ? integral_locked : integral_unscaled;
    end
    integral_saturated = integral_middle;
  end

  // dither of period four cycles, positive in the first two, carried by the
  // window's codes alone
  logic [1:0] dither_phase;
  logic       dither_positive, dither_armed;
  logic signed [31:0] dither;
  assign dither_positive = !dither_phase[1];
  assign dither_armed    = locked_gains && (adapt || hold_gain) && !freeze;
  assign dither = !dither_armed ? 32'sd0
                : dither_positive ? proportional_locked * DITHER_SCALE : -(proportional_locked * DITHER_SCALE);

  // Nine candidate results, one for each count, from registered state in the
  // cycle before the code arrives. Error e = 2 count - 7 times a class's gain
  // is built from shifts, and a negative error is subtracted.
  function automatic logic signed [31:0] times(input int magnitude, input logic signed [31:0] gain);
    case (magnitude)
      1:       times = gain;
      3:       times = (gain <<< 1) + gain;
      5:       times = (gain <<< 2) + gain;
      7:       times = (gain <<< 3) - gain;
      default: times = (gain <<< 3) + gain;
    endcase
  endfunction

  logic signed [31:0] proportional_step [0:8];
  logic signed [31:0] integral_step [0:8];
  logic signed [31:0] moved [0:8];
  logic signed [31:0] trial_word [0:8];
  logic signed [31:0] integrator_candidate [0:8];
  logic [16:0]        word_candidate [0:8];
  logic               held_high [0:8];
  logic               held_low [0:8];

  always_comb begin : candidates
    logic signed [31:0] sum;
    int size;
    for (int c = 0; c <= 8; c++) begin
      size = c < 4 ? 7 - 2 * c : 2 * c - 7;
      if (c == 0 || c == 8) begin
        proportional_step[c] = times(size, proportional_saturated);
        integral_step[c]     = times(size, integral_saturated);
      end else if (c == 3 || c == 4) begin
        proportional_step[c] = proportional_window;
        integral_step[c]     = integral_window;
      end else begin
        proportional_step[c] = times(size, proportional_middle);
        integral_step[c]     = times(size, integral_middle);
      end
      if (c < 4) begin
        moved[c]      = $signed({3'd0, integrator}) - integral_step[c];
        trial_word[c] = moved[c] - proportional_step[c];
      end else begin
        moved[c]      = $signed({3'd0, integrator}) + integral_step[c];
        trial_word[c] = moved[c] + proportional_step[c];
      end

      // the integrator stops at a rail that the sum has reached
      held_high[c] = trial_word[c] > WORD_MAX;
      held_low[c]  = trial_word[c] < 0;
      if (c >= 4 ? held_high[c] : held_low[c]) integrator_candidate[c] = $signed({3'd0, integrator});
      else if (moved[c] > WORD_MAX) integrator_candidate[c] = WORD_MAX;
      else if (moved[c] < 0) integrator_candidate[c] = 32'sd0;
      else integrator_candidate[c] = moved[c];

      sum = c == 3 || c == 4 ? trial_word[c] + dither : trial_word[c];
      if (sum > WORD_MAX) word_candidate[c] = WORD_MAX[FRACTION+6:FRACTION-10];
      else if (sum < 0) word_candidate[c] = 17'd0;
      else word_candidate[c] = sum[FRACTION+6:FRACTION-10];
    end
  end

  logic signed [31:0] integrator_load, word_held, word_sum;
  assign integrator_load = $signed({3'd0, write_fine_hi ? wdata[6:0] : integrator[WORD_BITS-1:FRACTION],
                                    write_fine_lo ? wdata : integrator[FRACTION-1:FRACTION-8], 14'd0});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) integrator <= WORD_BITS'(WORD_MID);
    else if (load_integrator) integrator <= WORD_BITS'(integrator_load);
    else if (state == STATE_BAND) integrator <= WORD_BITS'(WORD_MID);
    else if (run_loop) integrator <= WORD_BITS'(integrator_candidate[count]);
  end

  // fine word for this edge: mid-scale until acquisition, the held integrator
  // with the normalisation's offset, or the loop's candidate for the count
  always_comb begin
    if (hold_mid && !enter_track) word_sum = WORD_MID;
    else if (load_integrator) word_sum = integrator_load;
    else word_sum = $signed({3'd0, integrator}) + offset;
    if (word_sum > WORD_MAX) word_held = WORD_MAX;
    else if (word_sum < 0) word_held = 32'sd0;
    else word_held = word_sum;
  end

  logic [16:0] word;
  assign word = run_loop && !load_integrator && !(hold_mid && !enter_track)
              ? word_candidate[count] : word_held[FRACTION+6:FRACTION-10];

  // first-order sigma-delta on the 10 fractional bits
  logic [9:0]  sd_accumulator;
  logic [10:0] sd_sum;
  logic [7:0]  fine_sum;
  logic [6:0]  fine_next;
  assign sd_sum    = {1'b0, sd_accumulator} + {1'b0, word[9:0]};
  assign fine_sum  = {1'b0, word[16:10]} + {7'd0, sd_sum[10]};
  assign fine_next = fine_sum[7] ? 7'd127 : fine_sum[6:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sd_accumulator <= 10'd0;
      fine_word      <= 17'd64 << 10;
      fine_code      <= 7'd64;
      fine           <= {7'd0, 15'h00ff};
    end else begin
      fine_word      <= word;
      fine_code      <= fine_next;
      sd_accumulator <= hold_mid && !enter_track ? 10'd0 : sd_sum[9:0];
      // fine bank lines: segments of eight LSB in fine[14:0], single units in fine[21:15]
      for (int i = 0; i < 15; i++) fine[i] <= i < fine_next[6:3];
      for (int i = 0; i < 7; i++) fine[15+i] <= i < fine_next[2:0];
    end
  end

  // Lock flag: up after LOCK_COUNT consecutive cycles at code 3 or 4 while
  // tracking. It drops at once at a code outside 2 to 5, and otherwise only
  // after DROP_CYCLES codes in a row outside 3 and 4. With 2 ps of noise at a
  // 7 ps step the phase leaves codes 3 and 4 for a few cycles every thousand
  // or so in lock, and dropping at each made the flag chatter. The gains still
  // leave the lock gain at every code outside 3 and 4.
  localparam int DROP_CYCLES = 8;

  logic [7:0] good_run;
  logic [3:0] outside_run;
  logic       near_window;
  assign near_window = count >= 4'd2 && count <= 4'd5;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_count  <= 4'd0;
      good_run    <= 8'd0;
      outside_run <= 4'd0;
      lock        <= 1'b0;
    end else begin
      last_count <= count;
      if (tracking && enable && !enter_track) begin
        if (in_window) begin
          outside_run <= 4'd0;
          if (good_run != 8'hff) good_run <= good_run + 8'd1;
          if (good_run + 9'd1 >= {1'b0, lock_count}) lock <= 1'b1;
        end else begin
          good_run <= 8'd0;
          if (outside_run != 4'hf) outside_run <= outside_run + 4'd1;
          if (outside_run + 5'd1 >= 5'(DROP_CYCLES) || !near_window) lock <= 1'b0;
        end
      end else begin
        good_run    <= 8'd0;
        outside_run <= 4'd0;
        lock        <= 1'b0;
      end
    end
  end

  // lock gain: starts at LOCK_GAIN on entering TRACK and adapts while scaled,
  // unless CTRL holds it there with the dither running
  logic [GAIN_BITS-1:0] gain_start, gain_low, gain_high, gain_next;
  logic [GAIN_BITS+6:0] gain_down, gain_up;
  logic agree;
  assign gain_start = GAIN_BITS'(lock_gain_start) << (GAIN_FRACTION - 6);
  assign gain_low   = gain_start >> 3;
  assign gain_high  = gain_start << 3;
  assign agree      = (count == 4'd4) == dither_positive;
  assign gain_down  = ((GAIN_BITS+7)'(lock_gain) * (GAIN_BITS+7)'(64 - ADAPT_TARGET)) >> (ADAPT_SHIFT + 6);
  assign gain_up    = ((GAIN_BITS+7)'(lock_gain) * (GAIN_BITS+7)'(64 + ADAPT_TARGET)) >> (ADAPT_SHIFT + 6);

  // both results are bounded before the code chooses one
  logic [GAIN_BITS-1:0] gain_lowered, gain_raised;
  always_comb begin
    gain_lowered = lock_gain - GAIN_BITS'(gain_down);
    if (gain_lowered < gain_low) gain_lowered = gain_low;
    if (gain_lowered > gain_high) gain_lowered = gain_high;
    gain_raised = lock_gain + GAIN_BITS'(gain_up);
    if (gain_raised < gain_low) gain_raised = gain_low;
    if (gain_raised > gain_high) gain_raised = gain_high;
  end
  assign gain_next = agree ? gain_lowered : gain_raised;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_gain    <= GAIN_BITS'(LOCK_GAIN_NOMINAL) << (GAIN_FRACTION - 6);
      dither_phase <= 2'd0;
    end else begin
      dither_phase <= dither_phase + 2'd1;
      if (!tracking || enter_track || !adapt || hold_gain) lock_gain <= gain_start;
      else if (dithering) lock_gain <= gain_next;
    end
  end

endmodule

`timescale 1ns / 1fs

module stave_loop_tb;

  localparam real REFERENCE_HZ = 40e6;
  localparam real PERIOD_S = 1.0 / REFERENCE_HZ;

  // registers and STATUS
  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] WINDOW = 4'd1;
  localparam logic [3:0] LOCK_COUNT = 4'd4;
  localparam logic [3:0] LOL_COUNT = 4'd5;
  localparam logic [3:0] BAND = 4'd6;
  localparam logic [3:0] FINE_HI = 4'd7;
  localparam logic [3:0] FINE_LO = 4'd8;
  localparam logic [3:0] NORM = 4'd9;
  localparam logic [3:0] STATUS = 4'd10;
  localparam logic [3:0] LOCK_GAIN = 4'd12;
  localparam logic [7:0] ENABLE = 8'h01;
  localparam logic [7:0] AUTO_RELOCK = 8'h02;
  localparam logic [7:0] MANUAL_BAND = 8'h04;
  localparam logic [7:0] PRESET = 8'h10;
  localparam logic [7:0] ADAPT = 8'h20;
  localparam logic [7:0] HOLD_GAIN = 8'h40;
  localparam int ACQUIRE_TIMEOUT = 1600;
  localparam int CALM_CYCLES = 64;
  localparam int ACQUIRE_SETTLE = 3;
  localparam int STATE_BAND = 2;
  localparam int STATE_ACQUIRE = 3;
  localparam int STATE_NORMALISE = 4;
  localparam int STATE_TRACK = 5;
  localparam int STATE_HALT = 6;

  logic       rst_n = 1'b1;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       clk, lock;

  stave_loop_model loop (
      .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .clk(clk), .lock(lock)
  );

  string parameters;
  int    cases = 0;
  int    failures = 0;

  // helpers

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  task automatic cycle(input int count);
    repeat (count) @(posedge clk);
    #0.001;
  endtask

  task automatic write(input logic [3:0] where, input logic [7:0] value);
    addr = where;
    wdata = value;
    we = 1'b1;
    cycle(1);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [7:0] value);
    addr = where;
    cycle(2);
    value = rdata;
  endtask

  // the nominal blocks, the reference shifted by phase_s, reset released after two edges
  task automatic restart(input real phase_s, input real noise_s);
    loop.configure(parameters);
    loop.detector.noise_s = noise_s;
    loop.reference_source.phase_step_s += phase_s;
    loop.reference_source.frequency_step_ppm = 0.0;
    rst_n = 1'b0;
    we = 1'b0;
    cycle(2);
    rst_n = 1'b1;
  endtask

  // cycles until the condition holds, or the limit
  int waited;
  task automatic wait_state(input int state, input int limit);
    waited = 0;
    while (loop.logic_core.state != state && waited < limit) begin
      cycle(1);
      waited++;
    end
  endtask

  task automatic wait_lock(input int limit);
    waited = 0;
    while (!lock && waited < limit) begin
      cycle(1);
      waited++;
    end
  endtask

  // shift every band by a share of its frequency, as a drift of the tank would
  task automatic shift_bands(input real share);
    for (int k = 0; k < 128; k++) begin
      loop.oscillator.band_low_hz[k] *= 1.0 + share;
      loop.oscillator.band_high_hz[k] *= 1.0 + share;
    end
    loop.oscillator.retune();
  endtask

  // uniform fine bank and thresholds, step in s
  task automatic set_tdc_step(input real step_s);
    for (int k = 1; k <= 8; k++) loop.detector.threshold_s[k] = loop.detector.threshold_s[4] + (k - 4) * step_s;
  endtask

  // band k's count over a window of 2^8 cycles with the fine bank at mid-scale
  function automatic real band_count(input int k);
    real share;
    share = 0.0;
    for (int i = 0; i < 8; i++) share += loop.oscillator.segment_weight[i];
    return (loop.oscillator.band_low_hz[k] + (loop.oscillator.band_high_hz[k] - loop.oscillator.band_low_hz[k]) * share)
           / 6.0 * 256.0 * PERIOD_S;
  endfunction

  function automatic int nearest_band();
    int best;
    best = 0;
    for (int k = 1; k < 128; k++) if ((band_count(k) - 1280.0) ** 2 < (band_count(best) - 1280.0) ** 2) best = k;
    return best;
  endfunction

  // NORM that the normalisation should find in band k: 64 x (cycles for six
  // steps at one LSB) / 41.14
  function automatic real expected_norm(input int k);
    real lsb_hz, step_s, cycles;
    lsb_hz = (loop.oscillator.band_high_hz[k] - loop.oscillator.band_low_hz[k]) / 127.0;
    step_s = (loop.detector.threshold_s[7] - loop.detector.threshold_s[1]) / 6.0;
    cycles = 6.0 * step_s / (PERIOD_S * lsb_hz / 1.2e9);
    return 64.0 * cycles / 41.14;
  endfunction

  function automatic real lag_s();
    return loop.detector.feedback_s - loop.detector.reference_s;
  endfunction

  // the fine word that holds 1.2 GHz in band k
  function automatic real locking_word(input int k);
    return (1.2e9 - loop.oscillator.band_low_hz[k]) / (loop.oscillator.band_high_hz[k] - loop.oscillator.band_low_hz[k])
           * 127.0;
  endfunction

  // BAND, FINE_HI, FINE_LO and NORM as a preset writes them, then CTRL
  task automatic write_preset(input int band, input real word, input logic [7:0] control);
    write(BAND, 8'(band));
    write(FINE_HI, 8'($rtoi(word)));
    write(FINE_LO, 8'($rtoi((word - $floor(word)) * 256.0)));
    write(NORM, 8'($rtoi(expected_norm(band) + 0.5)));
    write(CTRL, control);
  endtask

  function automatic real lock_gain_now();
    return real'(loop.logic_core.lock_gain) / real'(1 << loop.logic_core.GAIN_FRACTION);
  endfunction

  // Over a window in lock: the lock flag never drops, the code stays at 3 or
  // 4 with both present, and the mean lag sits on the 3/4 threshold.
  int  window_drops, window_outside, window_threes, window_fours;
  real window_lag_s;
  task automatic hold(input int count);
    window_drops = 0;
    window_outside = 0;
    window_threes = 0;
    window_fours = 0;
    window_lag_s = 0.0;
    for (int i = 0; i < count; i++) begin
      cycle(1);
      if (!lock) window_drops++;
      if (loop.logic_core.count == 3) window_threes++;
      else if (loop.logic_core.count == 4) window_fours++;
      else window_outside++;
      window_lag_s += lag_s() / count;
    end
  endtask

  function automatic bit held_lock();
    return window_drops == 0 && window_outside == 0 && window_threes > 0 && window_fours > 0
           && window_lag_s > loop.detector.threshold_s[3] && window_lag_s < loop.detector.threshold_s[5];
  endfunction

  // cases

  task automatic case_cold_start(input real phase_s, input int number);
    int band, cycles_to_lock;
    real norm_expected, gain;
    $display("case %0d: cold start, reference shifted by %.1f ns", number, phase_s * 1e9);
    cases++;
    restart(phase_s, 1e-12);
    band = nearest_band();
    wait_lock(8000);
    cycles_to_lock = waited;
    check(lock && cycles_to_lock * PERIOD_S < 200e-6,
          $sformatf("locks within 200 us of reset (%.1f us)", cycles_to_lock * PERIOD_S * 1e6));
    check(loop.logic_core.coarse == band, $sformatf("band %0d is the nearest (%0d)", loop.logic_core.coarse, band));
    norm_expected = expected_norm(band);
    check(loop.logic_core.norm > 0.95 * norm_expected && loop.logic_core.norm < 1.05 * norm_expected,
          $sformatf("NORM %0d within 5%% of %.1f", loop.logic_core.norm, norm_expected));
    check(!loop.logic_core.cal_fail && !loop.logic_core.no_band && !loop.logic_core.loss_of_lock,
          "no error flag");
    hold(1000);
    check(held_lock(), $sformatf("holds lock: %0d drops, %0d codes outside 3 and 4, mean lag %.2f ps",
                                 window_drops, window_outside, window_lag_s * 1e12));
    if (number == 1) begin
      // the adaptation settles near 0.31 with 1 ps at a 10 ps step and a 70 kHz LSB
      cycle(5000);
      gain = 0.0;
      for (int i = 0; i < 2000; i++) begin
        cycle(1);
        gain += real'(loop.logic_core.lock_gain) / real'(1 << loop.logic_core.GAIN_FRACTION) / 2000.0;
      end
      check(gain > 0.25 && gain < 0.38, $sformatf("lock gain adapts to %.3f, 0.25 to 0.38", gain));
      check(lock, "still locked after 7000 cycles of adaptation");
    end
  endtask

  task automatic case_manual_band();
    int band;
    $display("case %0d: manual band", cases + 1);
    cases++;
    restart(5.3e-9, 1e-12);
    band = nearest_band();
    write(BAND, 8'(band));
    write(CTRL, ENABLE | MANUAL_BAND | ADAPT);
    wait_state(STATE_ACQUIRE, 200);
    check(loop.logic_core.state == STATE_ACQUIRE && loop.logic_core.coarse == band,
          $sformatf("skips the search into ACQUIRE at band %0d (%0d)", band, loop.logic_core.coarse));
    wait_lock(3000);
    check(lock, $sformatf("locks %0d cycles after the search was skipped", waited));
  endtask

  // Bands of equal steps, spaced so that 1.2 GHz lies exactly halfway between
  // band 70 and band 71: they count 1283 and 1277 edges against 1280.
  task automatic case_band_tie();
    real middle;
    $display("case %0d: band-search tie", cases + 1);
    cases++;
    restart(2.1e-9, 0.0);
    for (int k = 0; k < 128; k++) begin
      middle = 1.2e9 * (1.0 + (70.5 - k) * 6.0 / 1280.0);
      loop.oscillator.band_low_hz[k] = middle - 4.4e6;
      loop.oscillator.band_high_hz[k] = middle + 4.4e6 * 63.0 / 64.0;
    end
    loop.oscillator.retune();
    check(band_count(70) > 1282.99 && band_count(70) < 1283.01 && band_count(71) > 1276.99 && band_count(71) < 1277.01,
          $sformatf("bands 70 and 71 count %.3f and %.3f", band_count(70), band_count(71)));
    wait_state(STATE_ACQUIRE, 4000);
    check(loop.logic_core.state == STATE_ACQUIRE, "the search ends");
    check(loop.logic_core.coarse == 7'd70,
          $sformatf("the search's own band 70 wins the tie (%0d)", loop.logic_core.coarse));
  endtask

  // every band moved so that the edge band counts count edges
  task automatic case_no_band(input real count, input int edge_band, input bit expected, input string what);
    logic [7:0] status;
    $display("case %0d: %s", cases + 1, what);
    cases++;
    restart(0.0, 0.0);
    shift_bands(count / band_count(edge_band) - 1.0);
    $display("band %0d counts %.1f against 1280", edge_band, band_count(edge_band));
    if (expected) begin
      wait_state(STATE_HALT, 4000);
      read(STATUS, status);
      check(status[2:0] == STATE_HALT && status[5], $sformatf("NO_BAND and HALT (STATUS %h)", status));
      check(loop.logic_core.coarse == edge_band && loop.logic_core.fb_rst,
            $sformatf("coarse at band %0d with fb_rst high", edge_band));
    end else begin
      wait_state(STATE_ACQUIRE, 4000);
      check(loop.logic_core.state == STATE_ACQUIRE && !loop.logic_core.no_band && loop.logic_core.coarse == edge_band,
            $sformatf("no NO_BAND within the margin: ACQUIRE at band %0d", loop.logic_core.coarse));
    end
  endtask

  // A reference frequency step as NORMALISE begins shifts the frozen loop's
  // frequency by offset LSB, which the reciprocal average must cancel.
  task automatic case_normalise_offset(input real offset_lsb);
    int band, fall, rise;
    real norm_expected;
    $display("case %0d: normalisation with a frozen offset of %.2f LSB", cases + 1, offset_lsb);
    cases++;
    restart(1.7e-9, 1e-12);
    band = nearest_band();
    wait_state(STATE_NORMALISE, 6000);
    loop.reference_source.frequency_step_cycle = loop.reference_source.edge_number + 2;
    loop.reference_source.frequency_step_ppm =
        -offset_lsb * (loop.oscillator.band_high_hz[band] - loop.oscillator.band_low_hz[band]) / 127.0 / 1.2e9 * 1e6;
    wait_state(STATE_TRACK, 2000);
    fall = 0;
    rise = 0;
    for (int i = 0; i < 8; i += 2) begin
      fall += loop.logic_core.sweep_count[i];
      rise += loop.logic_core.sweep_count[i + 1];
    end
    norm_expected = expected_norm(band);
    if (offset_lsb != 0.0)
      check(offset_lsb > 0.0 ? fall < 0.7 * rise : rise < 0.7 * fall,
            $sformatf("the offset shows in the sweeps (falling %0d, rising %0d cycles)", fall, rise));
    cycle(3);
    check(loop.logic_core.norm > 0.95 * norm_expected && loop.logic_core.norm < 1.05 * norm_expected
          && !loop.logic_core.cal_fail,
          $sformatf("NORM %0d within 5%% of %.1f", loop.logic_core.norm, norm_expected));
  endtask

  task automatic case_cal_fail_timeout();
    logic [7:0] status, norm;
    int band;
    $display("case %0d: calibration that cannot succeed, offset beyond one LSB", cases + 1);
    cases++;
    restart(4.4e-9, 1e-12);
    band = nearest_band();
    write(NORM, 8'd80);
    wait_state(STATE_NORMALISE, 6000);
    loop.reference_source.frequency_step_cycle = loop.reference_source.edge_number + 2;
    loop.reference_source.frequency_step_ppm =
        -1.6 * (loop.oscillator.band_high_hz[band] - loop.oscillator.band_low_hz[band]) / 127.0 / 1.2e9 * 1e6;
    wait_state(STATE_TRACK, 3000);
    cycle(3);
    read(STATUS, status);
    read(NORM, norm);
    check(status[6] && norm == 8'd64,
          $sformatf("CAL_FAIL with the default NORM 64 (STATUS %h, NORM %0d)", status, norm));
    wait_lock(4000);
    check(lock, $sformatf("the loop still locks at the default gains, %0d cycles after", waited));
  endtask

  task automatic case_cal_fail_range();
    logic [7:0] status, norm;
    $display("case %0d: calibration that cannot succeed, estimate out of range", cases + 1);
    cases++;
    restart(0.9e-9, 0.0);
    set_tdc_step(45e-12);
    $display("a 45 ps step would need NORM %.0f", expected_norm(nearest_band()));
    wait_state(STATE_TRACK, 8000);
    cycle(3);
    read(STATUS, status);
    read(NORM, norm);
    check(loop.logic_core.state == STATE_TRACK && status[6] && norm == 8'd64,
          $sformatf("NORM beyond 4 gives CAL_FAIL and NORM 64 (STATUS %h, NORM %0d)", status, norm));
  endtask

  task automatic case_loss_of_lock(input bit relock);
    logic [7:0] status;
    int first_band;
    bit searched;
    if (relock) $display("case %0d: loss of lock and relock", cases + 1);
    else $display("case %0d: loss of lock without auto relock", cases + 1);
    cases++;
    restart(6.6e-9, 1e-12);
    write(CTRL, ENABLE | ADAPT | (relock ? AUTO_RELOCK : 8'h00));
    wait_lock(8000);
    check(lock, "locks first");
    first_band = loop.logic_core.coarse;
    hold(200);
    // a drift of 0.8% moves the target by about three coarse steps, beyond the fine bank's reach
    shift_bands(0.008);
    searched = 1'b0;
    waited = 0;
    while (!loop.logic_core.loss_of_lock && waited < 2000) begin
      cycle(1);
      waited++;
    end
    read(STATUS, status);
    check(status[4] && !status[3], $sformatf("loss of lock flagged, lock low (STATUS %h)", status));
    if (relock) begin
      waited = 0;
      while (!(lock && loop.logic_core.coarse != first_band) && waited < 8000) begin
        cycle(1);
        waited++;
        if (loop.logic_core.state == STATE_BAND) searched = 1'b1;
      end
      check(searched && lock, $sformatf("searched again and relocked in %.1f us", waited * PERIOD_S * 1e6));
      check(loop.logic_core.coarse == nearest_band(),
            $sformatf("new band %0d is the nearest (%0d, was %0d)", loop.logic_core.coarse, nearest_band(),
                      first_band));
    end else begin
      cycle(500);
      check(loop.logic_core.state == STATE_TRACK && !lock && loop.logic_core.coarse == first_band,
            "stays in TRACK at its band with lock low");
    end
  endtask

  task automatic case_acquire_fail();
    logic [7:0] status;
    int attempts;
    int lengths [0:2];
    bit in_acquire;
    real low;
    $display("case %0d: acquisition that cannot succeed, fine bank reversed", cases + 1);
    cases++;
    restart(3.9e-9, 1e-12);
    lengths = '{0, 0, 0};
    for (int k = 0; k < 128; k++) begin
      low = loop.oscillator.band_low_hz[k];
      loop.oscillator.band_low_hz[k] = loop.oscillator.band_high_hz[k];
      loop.oscillator.band_high_hz[k] = low;
    end
    loop.oscillator.retune();
    attempts = 0;
    in_acquire = 1'b0;
    $display("the fine bank now lowers the frequency as its code rises");
    waited = 0;
    while (loop.logic_core.state != STATE_HALT && waited < 16000) begin
      cycle(1);
      waited++;
      if (loop.logic_core.state == STATE_ACQUIRE) begin
        if (!in_acquire) attempts++;
        if (attempts <= 3) lengths[attempts - 1]++;
      end
      in_acquire = loop.logic_core.state == STATE_ACQUIRE;
    end
    read(STATUS, status);
    check(attempts == 3 && status[2:0] == STATE_HALT && status[7],
          $sformatf("three attempts, then the error flag and HALT (%0d attempts, STATUS %h)", attempts, status));
    check(lengths[0] == ACQUIRE_TIMEOUT && lengths[1] == ACQUIRE_TIMEOUT && lengths[2] == ACQUIRE_TIMEOUT,
          $sformatf("each attempt lasts %0d cycles (%0d, %0d and %0d)", ACQUIRE_TIMEOUT, lengths[0], lengths[1],
                    lengths[2]));
  endtask

  // The transistor decks' settings: preset at the right band and fine word,
  // LOCK_COUNT 16, lock gain 1.0 without adaptation. The /5 is released on
  // entry, so the phase starts wherever its first edge lands.
  task automatic case_preset();
    int band, cycles_to_lock;
    real word;
    $display("case %0d: preset", cases + 1);
    cases++;
    restart(0.0, 0.0);
    band = nearest_band();
    // the fine word that holds 1.2 GHz in that band, 25 ps of phase error
    word = (1.2e9 - loop.oscillator.band_low_hz[band])
           / (loop.oscillator.band_high_hz[band] - loop.oscillator.band_low_hz[band]) * 127.0;
    write(LOCK_COUNT, 8'd16);
    write(LOCK_GAIN, 8'd64);
    write(BAND, 8'(band));
    write(FINE_HI, 8'($rtoi(word)));
    write(FINE_LO, 8'($rtoi((word - $floor(word)) * 256.0)));
    write(NORM, 8'($rtoi(expected_norm(band) + 0.5)));
    write(CTRL, ENABLE | PRESET);
    cycle(1);
    check(loop.logic_core.state == STATE_TRACK && loop.logic_core.coarse == band
          && loop.logic_core.integrator >> (loop.logic_core.FRACTION - 8) == $floor(word * 256.0),
          "enters TRACK with the written band and fine word");
    wait_lock(4000);
    cycles_to_lock = waited;
    check(lock, $sformatf("locks in %0d cycles", cycles_to_lock));
    hold(200);
    check(held_lock(), $sformatf("holds lock: %0d drops, %0d codes outside 3 and 4", window_drops, window_outside));
    check(loop.logic_core.lock_gain == 1 << loop.logic_core.GAIN_FRACTION && loop.logic_core.dither == 0,
          "lock gain exactly 1.0 and no dither without adaptation");
  endtask

  // At the fast corner's step and LSB the scaled integral step in lock is
  // under 2^-10 LSB, which a 10-bit integrator would round away; the lock
  // flag must then hold through a small frequency step that only the
  // integrator can take up.
  task automatic case_fast_norm();
    int band;
    real norm_fast, word, held_word, moved_word, expected, middle;
    int drops, step_units;
    $display("case %0d: fast-corner NORM with the lock gain at its start", cases + 1);
    cases++;
    restart(0.0, 1e-12);
    set_tdc_step(7e-12);
    for (int k = 0; k < 128; k++) begin
      middle = 0.5 * (loop.oscillator.band_low_hz[k] + loop.oscillator.band_high_hz[k]);
      loop.oscillator.band_low_hz[k] = middle - 0.5 * 127.0 * 85e3;
      loop.oscillator.band_high_hz[k] = middle + 0.5 * 127.0 * 85e3;
    end
    loop.oscillator.retune();
    band = nearest_band();
    norm_fast = expected_norm(band);
    word = (1.2e9 - loop.oscillator.band_low_hz[band])
           / (loop.oscillator.band_high_hz[band] - loop.oscillator.band_low_hz[band]) * 127.0;
    write(BAND, 8'(band));
    write(FINE_HI, 8'($rtoi(word)));
    write(FINE_LO, 8'($rtoi((word - $floor(word)) * 256.0)));
    write(NORM, 8'($rtoi(norm_fast + 0.5)));
    write(CTRL, ENABLE | PRESET);
    wait_lock(4000);
    check(lock, $sformatf("locks at NORM %0d", loop.logic_core.norm));
    cycle(4);
    step_units = loop.logic_core.integral_window;
    check(loop.logic_core.locked_gains && step_units > 0 && step_units < 4096,
          $sformatf("scaled integral step %0d x 2^-22 LSB, above 0 and below 2^-10 LSB", step_units));
    held_word = real'(loop.logic_core.integrator) / real'(1 << loop.logic_core.FRACTION);
    // 0.1 LSB of frequency, which the scaled proportional step alone cannot hold
    expected = 0.1;
    loop.reference_source.frequency_step_cycle = loop.reference_source.edge_number + 2;
    loop.reference_source.frequency_step_ppm = expected * 85e3 / 1.2e9 * 1e6;
    drops = 0;
    for (int i = 0; i < 4000; i++) begin
      cycle(1);
      if (!lock) drops++;
    end
    moved_word = 0.0;
    for (int i = 0; i < 1000; i++) begin
      cycle(1);
      if (!lock) drops++;
      moved_word += real'(loop.logic_core.integrator) / real'(1 << loop.logic_core.FRACTION) / 1000.0;
    end
    check(drops == 0, $sformatf("the lock flag holds through the step (%0d cycles low)", drops));
    check(moved_word - held_word > 0.5 * expected && moved_word - held_word < 1.5 * expected,
          $sformatf("the integrator takes up the step (%.3f LSB of %.3f)", moved_word - held_word, expected));
  endtask


  // From a LOCK_GAIN well below and well above where the budget's noise
  // settles it, the lock gain must reach 0.25 to 0.38 within 10,000 cycles.
  task automatic case_adaptation(input int start);
    int band;
    real gain;
    $display("case %0d: lock gain adapts from LOCK_GAIN %0d (%.3f)", cases + 1, start, start / 64.0);
    cases++;
    restart(0.0, 1e-12);
    band = nearest_band();
    write(LOCK_GAIN, 8'(start));
    write(BAND, 8'(band));
    write(CTRL, ENABLE | MANUAL_BAND | ADAPT);
    wait_lock(4000);
    check(lock, $sformatf("locks in %0d cycles", waited));
    for (int i = 1; i <= 8; i++) begin
      cycle(1000);
      $display("lock gain %.3f after %0d cycles", lock_gain_now(), 1000 * i);
    end
    gain = 0.0;
    for (int i = 0; i < 2000; i++) begin
      cycle(1);
      gain += lock_gain_now() / 2000.0;
    end
    check(gain > 0.25 && gain < 0.38, $sformatf("lock gain adapts from %.3f to %.3f, 0.25 to 0.38", start / 64.0, gain));
    check(lock, "still locked after 10000 cycles of adaptation");
  endtask

  // Manual band one step from the nearest, so the fine bank starts about a
  // coarse step off: the saturated detector's a x 16 must bring the loop
  // through ACQUIRE within ACQUIRE_BOUND cycles, and the last 64 cycles before
  // NORMALISE run unsaturated at the tracking gains.
  localparam int ACQUIRE_BOUND = 920;
  task automatic case_acquire_time(input int offset, input real phase_s);
    int band, entered, settle_run, settle_scaled, longest_saturated, saturated_run;
    $display("case %0d: acquisition one band off (%0d), reference shifted by %.1f ns", cases + 1, offset, phase_s * 1e9);
    cases++;
    restart(phase_s, 1e-12);
    band = nearest_band() + offset;
    write(BAND, 8'(band));
    write(CTRL, ENABLE | MANUAL_BAND | ADAPT);
    wait_state(STATE_ACQUIRE, 200);
    entered = waited;
    waited = 0;
    settle_run = 0;
    settle_scaled = 0;
    saturated_run = 0;
    longest_saturated = 0;
    while (loop.logic_core.state == STATE_ACQUIRE && waited < 2 * ACQUIRE_TIMEOUT) begin
      cycle(1);
      waited++;
      if (loop.logic_core.state == STATE_ACQUIRE) begin
        if (loop.logic_core.acquire_step == ACQUIRE_SETTLE) begin
          settle_run++;
          if (loop.logic_core.acquisition) settle_scaled++;
        end else begin
          settle_run = 0;
          settle_scaled = 0;
        end
      end
      if (loop.logic_core.saturated) saturated_run++;
      else saturated_run = 0;
      if (saturated_run > longest_saturated) longest_saturated = saturated_run;
    end
    $display("ACQUIRE took %0d cycles, the detector saturated for up to %0d in a row", waited, longest_saturated);
    check(loop.logic_core.state == STATE_NORMALISE && waited <= ACQUIRE_BOUND,
          $sformatf("leaves ACQUIRE for NORMALISE within %0d cycles (%0d)", ACQUIRE_BOUND, waited));
    check(longest_saturated >= 20, $sformatf("the case starts saturated (%0d cycles in a row)", longest_saturated));
    check(settle_run == CALM_CYCLES && settle_scaled == 0,
          $sformatf("the last %0d cycles before NORMALISE settle at the tracking gains (%0d, %0d at acquisition gains)",
                    CALM_CYCLES, settle_run, settle_scaled));
  endtask

  // A preset releases the /5 at entry, so its phase starts several ns off and
  // the detector saturates for far more than LOL_COUNT cycles, which with
  // auto relock must not be taken for a lost lock: the loop stays in TRACK
  // at its band and locks.
  task automatic case_preset_relock(input real phase_s);
    int band, saturated_cycles;
    bit left;
    logic [7:0] status;
    $display("case %0d: preset with auto relock, reference shifted by %.1f ns", cases + 1, phase_s * 1e9);
    cases++;
    restart(phase_s, 1e-12);
    band = nearest_band();
    write(LOCK_COUNT, 8'd16);
    write(LOCK_GAIN, 8'd64);
    write_preset(band, locking_word(band), ENABLE | PRESET | AUTO_RELOCK);
    saturated_cycles = 0;
    left = 1'b0;
    waited = 0;
    while (!lock && waited < 3 * ACQUIRE_TIMEOUT) begin
      cycle(1);
      waited++;
      if (loop.logic_core.saturated) saturated_cycles++;
      if (loop.logic_core.state != STATE_TRACK) left = 1'b1;
    end
    check(saturated_cycles > 8, $sformatf("the detector starts saturated (%0d cycles, LOL_COUNT 8)", saturated_cycles));
    cycle(200);
    read(STATUS, status);
    check(!left && lock && status[2:0] == STATE_TRACK && !status[4] && loop.logic_core.coarse == band,
          $sformatf("stays in TRACK at band %0d and locks with loss of lock clear (STATUS %h, locked after %0d cycles)",
                    band, status, waited));
  endtask

  // A preset into a band beyond the fine bank's reach never locks: with auto
  // relock, loss of lock is armed by the ACQUIRE time-out, rises then, and the
  // search runs again and relocks at the nearest band.
  task automatic case_preset_out_of_reach();
    int band, raised;
    bit searched;
    logic [7:0] status;
    $display("case %0d: preset four bands off with auto relock", cases + 1);
    cases++;
    restart(0.0, 1e-12);
    band = nearest_band() + 4;
    write_preset(band, 64.0, ENABLE | PRESET | AUTO_RELOCK | ADAPT);
    waited = 0;
    while (!loop.logic_core.loss_of_lock && waited < 3 * ACQUIRE_TIMEOUT) begin
      cycle(1);
      waited++;
      if (lock) break;
    end
    raised = waited;
    check(loop.logic_core.loss_of_lock && raised >= ACQUIRE_TIMEOUT && raised <= ACQUIRE_TIMEOUT + 10,
          $sformatf("loss of lock rises %0d cycles after the preset, 1600 to 1610", raised));
    cycle(1);
    read(STATUS, status);
    check(loop.logic_core.state == STATE_BAND || status[2:0] == STATE_BAND,
          $sformatf("and the search runs again (STATUS %h)", status));
    waited = 0;
    while (!lock && waited < 8000) begin
      cycle(1);
      waited++;
    end
    check(lock && loop.logic_core.coarse == nearest_band(),
          $sformatf("relocks at band %0d, the nearest (%0d), %0d cycles later", loop.logic_core.coarse, nearest_band(),
                    waited));
  endtask

  // CTRL bit 6 runs the dither with the lock gain held at LOCK_GAIN: the
  // dither is 8 scaled proportional steps, about 0.5 LSB at LOCK_GAIN 20.
  task automatic case_dither_held();
    int band, locked, dithered, moved;
    real amplitude, expected, unscaled_lsb, high, low, offset;
    int highs, lows;
    bit positive;
    $display("case %0d: dither with the lock gain held", cases + 1);
    cases++;
    restart(0.0, 1e-12);
    band = nearest_band();
    write(LOCK_GAIN, 8'd20);
    write(BAND, 8'(band));
    write(CTRL, ENABLE | MANUAL_BAND | HOLD_GAIN);
    wait_lock(4000);
    check(lock, $sformatf("locks in %0d cycles", waited));
    unscaled_lsb = real'(loop.logic_core.proportional_unscaled) / real'(1 << loop.logic_core.FRACTION);
    expected = 8.0 * 20.0 / 64.0 * unscaled_lsb;
    locked = 0;
    dithered = 0;
    moved = 0;
    amplitude = 0.0;
    high = 0.0;
    low = 0.0;
    highs = 0;
    lows = 0;
    for (int i = 0; i < 3000; i++) begin
      positive = loop.logic_core.dither_positive;
      cycle(1);
      if (loop.logic_core.lock_gain != 20 << (loop.logic_core.GAIN_FRACTION - 6)) moved++;
      if (lock) begin
        locked++;
        if (loop.logic_core.dithering) begin
          dithered++;
          amplitude += (loop.logic_core.dither < 0 ? -loop.logic_core.dither : loop.logic_core.dither);
        end
      end
      // the word less the integrator, by the dither's sign at the edge that took it
      offset = real'(loop.logic_core.fine_word) / 1024.0
               - real'(loop.logic_core.integrator) / real'(1 << loop.logic_core.FRACTION);
      if (positive) begin
        high += offset;
        highs++;
      end else begin
        low += offset;
        lows++;
      end
    end
    amplitude = dithered > 0 ? amplitude / dithered / real'(1 << loop.logic_core.FRACTION) : 0.0;
    check(moved == 0, $sformatf("the lock gain stays at LOCK_GAIN 20 (%0d cycles off it)", moved));
    check(locked > 2900 && dithered > 0.8 * locked,
          $sformatf("the dither runs on %0d of %0d locked cycles", dithered, locked));
    check(amplitude > 0.99 * expected && amplitude < 1.01 * expected,
          $sformatf("dither amplitude %.3f LSB (%.3f)", amplitude, expected));
    $display("word less integrator: %.3f LSB after a positive dither, %.3f after a negative one", high / highs, low / lows);
    check(high / highs - low / lows > expected,
          $sformatf("the fine word carries the dither (%.3f LSB between its halves)", high / highs - low / lows));
  endtask

  // A manual-band write in the middle of a counting window, then a search:
  // the window must have closed, or the first trial counts on from it.
  task automatic case_manual_in_window();
    int band;
    $display("case %0d: manual band written inside a counting window, then a search", cases + 1);
    cases++;
    restart(2.7e-9, 1e-12);
    // every band 6% slower puts the nearest below 64, where a first trial
    // read too fast would confine the search to the wrong half
    shift_bands(-0.06);
    band = nearest_band();
    check(band < 64, $sformatf("the nearest band %0d lies below 64", band));
    wait_state(STATE_BAND, 200);
    while (loop.logic_core.band_step != 1 || loop.logic_core.timer < 100) cycle(1);
    write(BAND, 8'(band - 20));
    write(CTRL, ENABLE | MANUAL_BAND | ADAPT);
    wait_state(STATE_ACQUIRE, 10);
    check(loop.logic_core.state == STATE_ACQUIRE && !loop.logic_core.measure,
          $sformatf("leaves BAND with its window closed (measure %0d)", loop.logic_core.measure));
    write(CTRL, ENABLE | ADAPT);
    // band - 20 is out of reach, so the attempt times out and the search runs
    wait_state(STATE_BAND, 2 * ACQUIRE_TIMEOUT);
    wait_state(STATE_ACQUIRE, 4000);
    check(loop.logic_core.coarse == band,
          $sformatf("the search finds band %0d, the nearest (%0d)", loop.logic_core.coarse, band));
    wait_lock(4000);
    check(lock, $sformatf("and locks %0d cycles later", waited));
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters=FILE is required");
    rst_n = 1'b0;
    loop.configure(parameters);
    loop.reference_source.started = 1'b1;
    cycle(2);
    case_cold_start(0.0, 1);
    case_cold_start(7.3e-9, 2);
    case_cold_start(13.9e-9, 3);
    case_cold_start(19.1e-9, 4);
    case_manual_band();
    case_band_tie();
    case_no_band(1300.0, 127, 1'b1, "no band: every band too fast");
    case_no_band(1260.0, 0, 1'b1, "no band: every band too slow");
    case_no_band(1282.5, 127, 1'b0, "slowest band too fast by less than the margin");
    case_no_band(1277.5, 0, 1'b0, "fastest band too slow by less than the margin");
    case_no_band(1284.5, 127, 1'b1, "slowest band too fast by 4.2 MHz, beyond the margin");
    case_no_band(1275.5, 0, 1'b1, "fastest band too slow by 4.2 MHz, beyond the margin");
    case_normalise_offset(0.0);
    case_normalise_offset(0.45);
    case_normalise_offset(-0.45);
    case_cal_fail_timeout();
    case_cal_fail_range();
    case_loss_of_lock(1'b1);
    case_loss_of_lock(1'b0);
    case_acquire_fail();
    case_preset();
    case_fast_norm();
    case_adaptation(10);
    case_adaptation(40);
    case_acquire_time(1, 3.3e-9);
    case_acquire_time(-1, 11.9e-9);
    case_preset_relock(0.0);
    case_preset_out_of_reach();
    case_dither_held();
    case_manual_in_window();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module stave_ctrl_tb;

  localparam int WORD_MAX = 128 * 1024 - 1;

  logic         clk = 1'b0;
  logic         clk200 = 1'b0;
  logic         clock_on = 1'b1;
  logic         rst_n = 1'b1;
  logic [7:0]   code = 8'h0f;
  logic [3:0]   addr = 4'd0;
  logic [7:0]   wdata = 8'd0;
  logic         we = 1'b0;
  logic [7:0]   rdata;
  logic [6:0]   coarse;
  logic [21:0]  fine;
  logic         fb_rst;
  logic         lock;

  int cases = 0;
  int failures = 0;

  stave_ctrl dut (.*);

  always #12.5 if (clock_on) clk = ~clk;

  // helpers

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  // fine code from the bank lines: eight LSB a segment in [14:0], one a unit in [21:15]
  function automatic int ones(input logic [21:0] value);
    int n = 0;
    for (int i = 0; i < 15; i++) n += 8 * value[i];
    for (int i = 15; i < 22; i++) n += value[i];
    return n;
  endfunction

  // both line groups are thermometers, all their ones at the bottom
  function automatic bit thermometer(input logic [21:0] value);
    int n = ones(value);
    return value[14:0] === (15'd1 << (n / 8)) - 15'd1 && value[21:15] === (7'd1 << (n % 8)) - 7'd1;
  endfunction

  function automatic logic [7:0] code_of(input int count);
    return 8'((16'd1 << count) - 16'd1);
  endfunction

  // every task starts and ends 1 ns after a rising edge and spends whole cycles
  task automatic cycle(input int count);
    code = code_of(count);
    @(posedge clk);
    #1;
  endtask

  task automatic write(input logic [3:0] where, input logic [7:0] value);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(posedge clk);
    #1;
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [7:0] value);
    addr = where;
    @(posedge clk);
    #1;
    value = rdata;
  endtask

  task automatic reset();
    rst_n = 1'b0;
    we = 1'b0;
    code = code_of(4);
    @(posedge clk);
    #1;
    rst_n = 1'b1;
  endtask

  // reset, write the preset registers while START runs, and spend the cycle that enters TRACK
  task automatic preset(input logic [6:0] band, input logic [6:0] high, input logic [7:0] low,
                        input logic [7:0] norm, input bit freeze);
    reset();
    write(4'd6, {1'b0, band});
    write(4'd7, {1'b0, high});
    write(4'd8, low);
    write(4'd9, norm);
    write(4'd0, freeze ? 8'h19 : 8'h11);
    cycle(4);
  endtask

  logic [38:0]  outputs;
  assign outputs = {rdata, coarse, fine, fb_rst, lock};

  // cases

  task automatic case_error_mapping();
    int start;
    bit zero_seen = 0;
    $display("case 1: error mapping");
    cases++;
    // each count's candidate moves the word by e = 2 count - 7 proportional steps of its class
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    for (int count = 0; count <= 8; count++) begin
      int steps;
      steps = (dut.trial_word[count] - dut.moved[count]) / (count == 0 || count == 8 ? dut.proportional_saturated
                                                              : count == 3 || count == 4 ? dut.proportional_window
                                                              : dut.proportional_middle);
      if (steps == 0) zero_seen = 1;
      check(steps == 2 * count - 7, $sformatf("count %0d gives e = %0d", count, steps));
    end
    check(!zero_seen, "no count gives zero error");
    start = dut.fine_word;
    cycle(4);
    check(dut.fine_word > start, $sformatf("count 4 moves the word up (%0d to %0d)", start, dut.fine_word));
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    cycle(3);
    check(dut.fine_word < start, $sformatf("count 3 moves the word down (%0d to %0d)", start, dut.fine_word));
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    repeat (4) cycle(8);
    check(ones(fine) > 64, $sformatf("count 8 raises the fine code (%0d)", ones(fine)));
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    repeat (4) cycle(0);
    check(ones(fine) < 64, $sformatf("count 0 lowers the fine code (%0d)", ones(fine)));
  endtask

  task automatic case_preset();
    logic [7:0] status;
    int expected;
    $display("case 2: preset path");
    cases++;
    reset();
    check(coarse == 7'd64 && ones(fine) == 64 && fb_rst, "reset gives coarse 64, fine 64, fb_rst high");
    preset(7'd35, 7'd100, 8'h40, 8'd32, 0);
    check(coarse == 7'd35, $sformatf("coarse = BAND (%0d)", coarse));
    check(!fb_rst, "fb_rst low in TRACK");
    check(dut.fine_word == 100 * 1024 + 256, $sformatf("word = FINE_HI.FINE_LO = 100.25 (%0d)", dut.fine_word));
    check(ones(fine) == 100 && thermometer(fine), $sformatf("fine code 100 on entry (%0d)", ones(fine)));
    cycle(4);
    // one correction at NORM 0.5: 207 x 32 x 2^-16 plus 195 x 32 x 2^-22 LSB
    expected = ((100 * 1024 + 256) * 4096 + 207 * 32 * 64 + 195 * 32) / 4096;
    check(dut.fine_word == expected, $sformatf("count 4 at NORM 0.5 gives word %0d (%0d)", expected, dut.fine_word));
    read(4'd10, status);
    check(status[2:0] == 3'd5, $sformatf("STATUS shows TRACK (%h)", status));
  endtask

  task automatic case_rails();
    int integrator, word, low_ok;
    $display("case 3: rails");
    cases++;
    preset(7'd64, 7'd120, 8'd0, 8'd64, 0);
    repeat (400) cycle(8);
    integrator = dut.integrator;
    check(dut.fine_word == WORD_MAX, $sformatf("count 8 holds the word at 127 + 1023/1024 (%0d)", dut.fine_word));
    low_ok = 0;
    for (int i = 0; i < 64; i++) begin
      cycle(8);
      if (ones(fine) == 127 && fine === {22{1'b1}}) low_ok++;
    end
    // the sum with the carry reaches 128, which the bank cannot show, so the code stops at 127
    check(low_ok == 64, $sformatf("fine code 127 (every line on) on %0d of 64 cycles", low_ok));
    check(dut.integrator == integrator, "integrator does not move while the word is held");
    cycle(0);
    word = dut.fine_word;
    check(word < 126 * 1024, $sformatf("count 0 leaves the upper rail at once (%0d)", word));
    preset(7'd64, 7'd1, 8'd0, 8'd64, 0);
    repeat (400) cycle(0);
    integrator = dut.integrator;
    check(dut.fine_word == 0 && fine === 22'd0, "count 0 holds the word and fine code at 0");
    repeat (64) cycle(0);
    check(dut.integrator == integrator, "integrator does not move while the word is held at 0");
    cycle(8);
    check(dut.fine_word > 2 * 1024, $sformatf("count 8 leaves the lower rail at once (%0d)", dut.fine_word));
  endtask

  task automatic case_lock();
    int first;
    $display("case 4: lock flag");
    cases++;
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    write(4'd4, 8'd10);
    cycle(5);
    first = -1;
    for (int i = 1; i <= 20; i++) begin
      cycle(i % 2 ? 3 : 4);
      if (lock && first < 0) first = i;
    end
    check(first == 10, $sformatf("lock after LOCK_COUNT = 10 cycles at 3/4 (%0d)", first));
    cycle(5);
    check(lock, "a single count of 5 keeps lock");
    cycle(3);
    cycle(2);
    check(lock, "so does a single count of 2");
    cycle(4);
    repeat (7) cycle(5);
    check(lock, "seven counts of 5 in a row keep lock");
    cycle(2);
    check(!lock, "the eighth count outside 3 and 4 clears it");
    for (int i = 1; i <= 9; i++) cycle(4);
    check(!lock, "lock count restarts after them");
    cycle(3);
    check(lock, "lock again after LOCK_COUNT cycles");
    cycle(6);
    check(!lock, "a single count of 6 clears lock");
    for (int i = 1; i <= 10; i++) cycle(i % 2 ? 3 : 4);
    check(lock, "and lock returns after LOCK_COUNT cycles");
    write(4'd0, 8'h00);
    cycle(4);
    check(!lock && fb_rst, "leaving TRACK clears lock and raises fb_rst");
  endtask

  task automatic case_sigma_delta();
    int total, low, high, alternate;
    $display("case 5: sigma-delta");
    cases++;
    preset(7'd64, 7'd80, 8'h80, 8'd64, 1);
    total = 0;
    low = 0;
    high = 0;
    alternate = 1;
    for (int i = 0; i < 64; i++) begin
      int previous = ones(fine);
      cycle(i % 9);
      total += ones(fine);
      if (ones(fine) == 80) low++;
      if (ones(fine) == 81) high++;
      if (ones(fine) == previous || !thermometer(fine)) alternate = 0;
    end
    check(alternate && low == 32 && high == 32,
          $sformatf("fine code alternates 80 and 81 (%0d and %0d)", low, high));
    check(total == 64 * 80 + 32, $sformatf("average over 64 cycles is 80.5 (%0d / 64)", total));
  endtask

  task automatic case_reset();
    $display("case 6: reset");
    cases++;
    check(!$isunknown(outputs), "outputs known after reset at time zero, before any clock edge");
    preset(7'd20, 7'd10, 8'h33, 8'd64, 0);
    repeat (5) cycle(8);
    clock_on = 1'b0;
    #3;
    code = 8'bx;
    wdata = 8'bx;
    addr = 4'bx;
    we = 1'bx;
    rst_n = 1'b0;
    #5;
    check(!$isunknown(outputs), "outputs known after an asynchronous reset with unknown inputs and no clock");
    check(coarse == 7'd64 && ones(fine) == 64 && thermometer(fine) && fb_rst && !lock && rdata == 0,
          "reset values: coarse 64, fine 64, fb_rst high, lock low, rdata 0");
    we = 1'b0;
    addr = 4'd0;
    wdata = 8'd0;
    code = code_of(4);
    clock_on = 1'b1;
    #40;
    check(!$isunknown(outputs), "outputs known on clock edges held in reset");
    @(posedge clk);
    #1;
    rst_n = 1'b1;
  endtask

  task automatic case_registers();
    logic [7:0] value;
    logic [7:0] expected [0:9];
    $display("case 7: registers");
    cases++;
    reset();
    expected = '{8'h21, 8'd8, 8'd207, 8'd195, 8'd64, 8'd8, 8'd64, 8'd64, 8'd0, 8'd64};
    for (int a = 0; a < 10; a++) begin
      read(a[3:0], value);
      check(value == expected[a], $sformatf("register %0d resets to %0d (%0d)", a, expected[a], value));
    end
    read(4'd12, value);
    check(value == 8'd20, $sformatf("LOCK_GAIN resets to 20 (%0d)", value));
    expected = '{8'h07, 8'd5, 8'd11, 8'd22, 8'd33, 8'd44, 8'd55, 8'd66, 8'd77, 8'd88};
    for (int a = 1; a < 10; a++) write(a[3:0], expected[a]);
    write(4'd12, 8'd99);
    write(4'd0, 8'h66);
    expected[0] = 8'h66;
    for (int a = 0; a < 10; a++) begin
      read(a[3:0], value);
      check(value == expected[a], $sformatf("register %0d reads back %0d (%0d)", a, expected[a], value));
    end
    code = code_of(6);
    read(4'd11, value);
    read(4'd11, value);
    check(value == 8'd6, $sformatf("CODE reads the last count (%0d)", value));
    read(4'd12, value);
    check(value == 8'd99, $sformatf("LOCK_GAIN reads back 99 (%0d)", value));
    read(4'd10, value);
    check(value[2:0] == 3'd0, "enable off stays in RESET");
  endtask

  task automatic case_freeze();
    int word;
    $display("case 8: freeze");
    cases++;
    preset(7'd40, 7'd50, 8'h00, 8'd64, 1);
    word = dut.fine_word;
    repeat (10) cycle(8);
    check(dut.fine_word == word && ones(fine) == 50 && coarse == 7'd40, "frozen loop holds the word and coarse code");
    write(4'd7, 8'd90);
    check(dut.fine_word == 90 * 1024 && ones(fine) == 90, $sformatf("FINE_HI loads the frozen word (%0d)", ones(fine)));
    write(4'd0, 8'h11);
    cycle(8);
    check(dut.fine_word > 90 * 1024, "released loop moves from the loaded word");
  endtask


  // the proportional step that the present count's candidate takes, in 2^-22 LSB
  function automatic int proportional();
    return dut.trial_word[dut.count] - dut.moved[dut.count];
  endfunction

  // whether the word chosen for the present count differs from its sum without the dither
  function automatic bit dithered();
    return dut.word != 17'(dut.trial_word[dut.count] >>> 12);
  endfunction

  // proportional step of one half step at NORM 1.0 is 207 x 64 x 2^-16 LSB, here in 2^-22 LSB
  task automatic case_lock_gain();
    int unscaled;
    logic [7:0] value;
    $display("case 9: lock gain");
    cases++;
    unscaled = 207 * 64 * 64;
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    write(4'd4, 8'd10);
    write(4'd12, 8'd32);
    cycle(4);
    check(!lock && proportional() == unscaled, $sformatf("unscaled before lock (%0d)", proportional()));
    for (int i = 0; i < 10; i++) cycle(i % 2 ? 3 : 4);
    code = code_of(4);
    #1;
    check(lock && proportional() == unscaled / 2 && dut.dither == 0,
          $sformatf("half once locked at LOCK_GAIN 0.5, no dither without adaptation (%0d)", proportional()));
    code = code_of(5);
    #1;
    check(proportional() == 3 * unscaled,
          $sformatf("unscaled at the first code outside 3 and 4 (%0d)", proportional()));
    cycle(5);
    code = code_of(4);
    #1;
    check(lock && proportional() == unscaled / 2, "scaled again at the next code 4 while the flag holds");
    repeat (8) cycle(5);
    check(!lock, "eight codes of 5 drop the lock flag");
    write(4'd0, 8'h31);
    for (int i = 0; i < 12; i++) cycle(i % 2 ? 3 : 4);
    check(lock && dut.dithering && dut.dither != 0 && dithered(),
          $sformatf("adaptation dithers the word in lock (%0d)", dut.dither));
    cycle(5);
    check(lock && !dut.dithering && !dithered(), "and stops at the first code outside 3 and 4, the flag still up");
    write(4'd0, 8'h00);
    cycle(4);
    check(dut.lock_gain == 32'd32 << 16, "leaving TRACK restores the lock gain to LOCK_GAIN");
  endtask

  // Codes that always disagree with the dither raise the lock gain to eight
  // times LOCK_GAIN and codes that always agree lower it to an eighth. At
  // KP, NORM and LOCK_GAIN 255 the top bound's proportional and integral steps
  // must not wrap.
  task automatic case_lock_gain_bounds();
    longint proportional_expected, integral_expected;
    $display("case 11: lock gain bounds");
    cases++;
    preset(7'd64, 7'd64, 8'd0, 8'd64, 0);
    write(4'd4, 8'd10);
    write(4'd12, 8'd20);
    write(4'd0, 8'h31);
    for (int i = 0; i < 12; i++) cycle(i % 2 ? 3 : 4);
    for (int i = 0; i < 1500; i++) cycle(dut.dither_positive ? 3 : 4);
    check(lock && dut.lock_gain == 20 << 19,
          $sformatf("disagreements raise the lock gain to eight times LOCK_GAIN 20 (%.4f)", dut.lock_gain / 4194304.0));
    for (int i = 0; i < 4000; i++) cycle(dut.dither_positive ? 4 : 3);
    check(lock && dut.lock_gain == 20 << 13,
          $sformatf("agreements lower it to an eighth (%.4f)", dut.lock_gain / 4194304.0));
    write(4'd2, 8'd255);
    write(4'd9, 8'd255);
    write(4'd12, 8'd255);
    for (int i = 0; i < 2500; i++) cycle(dut.dither_positive ? 3 : 4);
    proportional_expected = (longint'(255 * 255) * longint'(dut.gain_q10)) >>> 4;
    integral_expected = (longint'(dut.ki * 255) * longint'(dut.gain_q10)) >>> 10;
    check(lock && dut.lock_gain == 255 << 19 && dut.proportional_locked == proportional_expected
          && dut.integral_locked == integral_expected,
          $sformatf("at eight times LOCK_GAIN 255 the scaled steps do not wrap (%0d of %0d)",
                    dut.proportional_locked, proportional_expected));
  endtask

  // The integrator moves every cycle at count 8. A read of FINE_HI and then
  // FINE_LO must give the word of one instant, and a FINE_LO read taken a
  // cycle later than its FINE_HI must not mix in the later fraction.
  task automatic case_fine_read();
    logic [7:0] high, low;
    logic [28:0] held;
    int torn;
    $display("case 10: FINE_HI and FINE_LO read as one word");
    cases++;
    preset(7'd64, 7'd20, 8'hf0, 8'd64, 0);
    torn = 0;
    for (int i = 0; i < 40; i++) begin
      code = code_of(8);
      addr = 4'd7;
      held = dut.integrator;
      @(posedge clk);
      #1;
      high = rdata;
      repeat (1 + i % 3) begin
        addr = 4'd8;
        @(posedge clk);
        #1;
      end
      low = rdata;
      if ({1'b0, high[6:0], low} != held[28:14] || dut.integrator[28:14] == held[28:14]) torn++;
    end
    check(torn == 0, $sformatf("40 reads give the word of the FINE_HI read while it moves (%0d torn)", torn));
  endtask

  initial begin
    #0.5;
    rst_n = 1'b0;
    #0.5;
    case_reset();
    case_error_mapping();
    case_preset();
    case_rails();
    case_lock();
    case_sigma_delta();
    case_registers();
    case_freeze();
    case_lock_gain();
    case_fine_read();
    case_lock_gain_bounds();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

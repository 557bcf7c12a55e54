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

  // KP counts 2^-10 LSB and KI 2^-16 LSB of fine word per half step of error;
  // NORM has 6 fractional bits (64 = 1.0) and scales both. 248 gives 0.2422
  // LSB and 234 gives 0.003571 LSB, the plan's a and b at a 12 ps step and a
  // 70 kHz fine LSB.
  localparam logic [7:0] KP_NOMINAL = 8'd248;
  localparam logic [7:0] KI_NOMINAL = 8'd234;

  // sequencer states
  localparam logic [2:0] STATE_RESET = 3'd0;
  localparam logic [2:0] STATE_TRACK = 3'd1;

  // integrator: 7 integer and 22 fractional bits, so KP x NORM (2^-16 LSB)
  // and KI x NORM (2^-22 LSB) add without rounding
  localparam int FRACTION = 22;
  localparam int WORD_BITS = 7 + FRACTION;
  localparam logic signed [31:0] WORD_MAX = (32'sd128 <<< FRACTION) - (32'sd1 <<< (FRACTION - 10));
  localparam logic signed [31:0] WORD_MID = 32'sd64 <<< FRACTION;

  // registers
  logic [4:0] ctrl;
  logic [7:0] window;
  logic [7:0] kp;
  logic [7:0] ki;
  logic [7:0] lock_count;
  logic [7:0] lol_count;
  logic [6:0] band;
  logic [6:0] fine_hi;
  logic [7:0] fine_lo;
  logic [7:0] norm;

  // auto relock (bit 1) and manual band (bit 2) are stored for the band search
  logic enable, freeze, preset;
  assign enable = ctrl[0];
  assign freeze = ctrl[3];
  assign preset = ctrl[4];

  logic [2:0]  state;
  logic [3:0]  last_count;
  logic [7:0]  good_cycles;
  logic [15:0] kp_gain;
  logic [15:0] ki_gain;
  logic [WORD_BITS-1:0] integrator;
  logic [9:0]  sd_accumulator;

  // phase error in half steps: count ones, e = 2 count - 7
  logic [3:0] count;
  always_comb begin
    count = 4'd0;
    for (int i = 0; i < 8; i++) count = count + {3'd0, code[i]};
  end

  logic signed [4:0] error;
  assign error = $signed({count, 1'b0}) - 5'sd7;

  // writes
  logic write_fine_hi, write_fine_lo;
  assign write_fine_hi = we && addr == ADDR_FINE_HI;
  assign write_fine_lo = we && addr == ADDR_FINE_LO;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl       <= 5'h01;
      window     <= 8'd8;
      kp         <= KP_NOMINAL;
      ki         <= KI_NOMINAL;
      lock_count <= 8'd64;
      lol_count  <= 8'd8;
      band       <= 7'd64;
      fine_hi    <= 7'd64;
      fine_lo    <= 8'd0;
      norm       <= 8'd64;
    end else if (we) begin
      case (addr)
        ADDR_CTRL:       ctrl       <= wdata[4:0];
        ADDR_WINDOW:     window     <= wdata;
        ADDR_KP:         kp         <= wdata;
        ADDR_KI:         ki         <= wdata;
        ADDR_LOCK_COUNT: lock_count <= wdata;
        ADDR_LOL_COUNT:  lol_count  <= wdata;
        ADDR_BAND:       band       <= wdata[6:0];
        ADDR_FINE_HI:    fine_hi    <= wdata[6:0];
        ADDR_FINE_LO:    fine_lo    <= wdata;
        ADDR_NORM:       norm       <= wdata;
        default: ;
      endcase
    end
  end

  // read port, registered
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
    end else begin
      case (addr)
        ADDR_CTRL:       rdata <= {3'd0, ctrl};
        ADDR_WINDOW:     rdata <= window;
        ADDR_KP:         rdata <= kp;
        ADDR_KI:         rdata <= ki;
        ADDR_LOCK_COUNT: rdata <= lock_count;
        ADDR_LOL_COUNT:  rdata <= lol_count;
        ADDR_BAND:       rdata <= {1'b0, band};
        ADDR_FINE_HI:    rdata <= {1'b0, fine_hi};
        ADDR_FINE_LO:    rdata <= fine_lo;
        ADDR_NORM:       rdata <= norm;
        ADDR_STATUS:     rdata <= {4'd0, lock, state};
        ADDR_CODE:       rdata <= {4'd0, last_count};
        default:         rdata <= 8'd0;
      endcase
    end
  end

  // sequencer
  logic tracking, enter_track, loop_open, load_integrator;
  assign tracking        = state == STATE_TRACK;
  assign enter_track     = state == STATE_RESET && enable && preset;
  assign loop_open       = !tracking || freeze;
  assign load_integrator = loop_open && (write_fine_hi || write_fine_lo);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= STATE_RESET;
      fb_rst <= 1'b1;
      coarse <= 7'd64;
    end else if (enter_track) begin
      state  <= STATE_TRACK;
      fb_rst <= 1'b0;
      coarse <= band;
    end else if (tracking && !enable) begin
      state  <= STATE_RESET;
      fb_rst <= 1'b1;
      coarse <= 7'd64;
    end
  end

  // gains are taken from the registers until the loop closes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_gain <= 16'(KP_NOMINAL) * 16'd64;
      ki_gain <= 16'(KI_NOMINAL) * 16'd64;
    end else if (loop_open) begin
      kp_gain <= 16'(kp) * 16'(norm);
      ki_gain <= 16'(ki) * 16'(norm);
    end
  end

  // PI filter in 2^-22 LSB
  logic signed [31:0] proportional, increment, trial, integrator_next, word_sum;
  logic signed [31:0] integrator_load;
  logic held_high, held_low;
  assign proportional = (32'(error) * $signed({16'd0, kp_gain})) <<< 6;
  assign increment    = 32'(error) * $signed({16'd0, ki_gain});
  assign trial        = $signed({3'd0, integrator}) + increment + proportional;
  assign held_high    = trial > WORD_MAX;
  assign held_low     = trial < 0;

  always_comb begin : integrate
    logic signed [31:0] moved;
    moved = $signed({3'd0, integrator}) + increment;
    if ((held_high && increment > 0) || (held_low && increment < 0)) integrator_next = $signed({3'd0, integrator});
    else if (moved > WORD_MAX) integrator_next = WORD_MAX;
    else if (moved < 0) integrator_next = 32'sd0;
    else integrator_next = moved;
  end

  assign integrator_load = $signed({3'd0, write_fine_hi ? wdata[6:0] : fine_hi,
                                    write_fine_lo ? wdata : fine_lo, 14'd0});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) integrator <= WORD_BITS'(WORD_MID);
    else if (load_integrator) integrator <= WORD_BITS'(integrator_load);
    else if (enter_track) integrator <= {fine_hi, fine_lo, 14'd0};
    else if (tracking && !freeze) integrator <= WORD_BITS'(integrator_next);
  end

  // fine word for this edge: mid-scale in reset, the integrator when frozen
  logic signed [31:0] word_full;
  logic [16:0] word;
  logic [16:0] fine_word;  // word taken at the last edge, read by the benches
  always_comb begin
    if (enter_track) word_sum = $signed({3'd0, fine_hi, fine_lo, 14'd0});
    else if (!tracking) word_sum = WORD_MID;
    else if (freeze) word_sum = load_integrator ? integrator_load : $signed({3'd0, integrator});
    else word_sum = trial;
    if (word_sum > WORD_MAX) word_full = WORD_MAX;
    else if (word_sum < 0) word_full = 32'sd0;
    else word_full = word_sum;
  end
  assign word = word_full[FRACTION+6:FRACTION-10];

  // first-order sigma-delta on the 10 fractional bits
  logic [10:0] sd_sum;
  logic [7:0]  fine_sum;
  logic [6:0]  fine_code;
  assign sd_sum    = {1'b0, sd_accumulator} + {1'b0, word[9:0]};
  assign fine_sum  = {1'b0, word[16:10]} + {7'd0, sd_sum[10]};
  assign fine_code = fine_sum[7] ? 7'd127 : fine_sum[6:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sd_accumulator <= 10'd0;
      fine_word      <= 17'd64 << 10;
      fine           <= {7'd0, 15'h00ff};
    end else begin
      fine_word      <= word;
      sd_accumulator <= tracking || enter_track ? sd_sum[9:0] : 10'd0;
      // fine bank lines: segments of eight LSB in fine[14:0], single units in fine[21:15]
      for (int i = 0; i < 15; i++) fine[i] <= i < fine_code[6:3];
      for (int i = 0; i < 7; i++) fine[15+i] <= i < fine_code[2:0];
    end
  end

  // lock flag: LOCK_COUNT consecutive cycles at code 3 or 4 while tracking
  logic in_window;
  assign in_window = count == 4'd3 || count == 4'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_count  <= 4'd0;
      good_cycles <= 8'd0;
      lock        <= 1'b0;
    end else begin
      last_count <= count;
      if (tracking && enable && in_window) begin
        if (good_cycles != 8'hff) good_cycles <= good_cycles + 8'd1;
        if (good_cycles + 9'd1 >= {1'b0, lock_count}) lock <= 1'b1;
      end else begin
        good_cycles <= 8'd0;
        lock        <= 1'b0;
      end
    end
  end

endmodule

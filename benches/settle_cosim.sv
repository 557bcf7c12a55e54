`timescale 1ns / 1fs

// The settle bench's d_cosim module: the real logic with the real-number
// oscillator and dividers, in one Icarus run because ngspice's Icarus shim
// cannot hold two instances. The deck takes clk200, which clocks the
// transistor /5 that drives the detector, a reset for that /5, and the lock
// flag. ngspice maps the ports in declaration order, most significant bit
// first, and the shim's time step is the precision of 1 fs, so the model's
// edges reach the bridges unrounded.
module settle_cosim (
    input  wire [8:0] inputs,     // clk, code[7:0]
    output wire [2:0] outputs     // clk200, divider reset, lock
);

  stave_model_file reader ();

  localparam int WRITES_MAX = 256;

  wire        clk = inputs[8];
  wire [7:0]  code = inputs[7:0];
  wire [6:0]  coarse;
  wire [21:0] fine;
  wire [7:0]  rdata;
  wire        fb_rst, lock;
  wire        oscillator_clock, clk600, clk200, feedback;

  reg         rst_n = 1'b1;
  reg  [3:0]  addr = 4'd0;
  reg  [7:0]  wdata = 8'd0;
  reg         we = 1'b0;
  reg         loader_clock = 1'b0;
  reg         armed = 1'b0;
  wire        core_clock = armed ? clk : loader_clock;

  stave_ctrl logic_core (
      .clk(core_clock), .clk200(clk200), .rst_n(rst_n), .code(code), .addr(addr), .wdata(wdata), .we(we),
      .rdata(rdata), .coarse(coarse), .fine(fine), .fb_rst(fb_rst), .lock(lock)
  );

  // Bank lines and the /5's reset switch logic_delay_s after the clock edge.
  // The fit counts that delay from the reference source, so the clock
  // buffer and inverter, about 80 ps, are counted twice here; a fine step
  // that late moves the feedback edge by about 5 fs.
  real         logic_delay_s = 0.0;
  logic [6:0]  coarse_at_bank = 7'd64;
  logic [21:0] fine_at_bank = {7'd0, 15'h00ff};
  logic        fb_rst_at_divider = 1'b1;
  always @(coarse or fine or fb_rst) begin
    coarse_at_bank    <= #(logic_delay_s * 1e9) coarse;
    fine_at_bank      <= #(logic_delay_s * 1e9) fine;
    fb_rst_at_divider <= #(logic_delay_s * 1e9) fb_rst;
  end

  stave_dco_model oscillator (
      .coarse(coarse_at_bank), .fine(fine_at_bank), .clock(oscillator_clock)
  );

  stave_divider_model dividers (
      .clock(oscillator_clock), .fb_rst(fb_rst_at_divider), .clk600(clk600), .clk200(clk200), .feedback(feedback)
  );

  // The transistor /5 is held in reset through the supply's ramp and let go
  // at a falling edge of clk200, clear of its setup window, so that it takes
  // the same phase in every pass whatever the reference does.
  localparam real HOLD_NS = 25.0;
  reg divider_hold = 1'b1;
  initial begin
    #(HOLD_NS);
    @(negedge clk200) divider_hold = 1'b0;
  end

  assign outputs = {clk200, fb_rst | divider_hold, lock};

  // The detector and the reference are transistors here, so their names are
  // taken and left unused; any other name stops the run.
  task automatic configure(input string path);
    int    fd, status, index, number;
    string line, name;
    real   value;
    bit    seen;
    seen = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      reader.parse(line, status, name, index, value);
      if (status < 0) reader.refuse(path, number, line, "not a name and a number");
      if (status == 0) continue;
      if (name == "band_low_hz" || name == "band_high_hz" || name == "segment_weight" || name == "unit_weight"
          || name == "tdc_threshold_s") begin
        if (index < 0) reader.refuse(path, number, line, "an array entry needs an index");
      end else if (name == "tdc_noise_s" || name == "reference_delay_s" || name == "feedback_delay_s"
                   || name == "clk600_delay_s" || name == "clk200_delay_s" || name == "divider_release_cycles") begin
        if (index >= 0) reader.refuse(path, number, line, "not an array");
      end else if (name == "logic_delay_s") begin
        if (index >= 0 || seen || value < 0.0) reader.refuse(path, number, line, "given twice, indexed or negative");
        logic_delay_s = value;
        seen = 1'b1;
      end else begin
        reader.refuse(path, number, line, "unknown name");
      end
    end
    $fclose(fd);
    if (!seen) $fatal(1, "%s: logic_delay_s is missing", path);
    oscillator.read_parameters(path);
    dividers.read_parameters(path);
  endtask

  // register writes: lines of cycle, address and data in hex, cycles rising
  longint write_cycle [0:WRITES_MAX-1];
  logic [3:0] write_address [0:WRITES_MAX-1];
  logic [7:0] write_data [0:WRITES_MAX-1];
  int writes = 0;
  int next_write = 0;

  task automatic read_writes(input string path);
    int    fd, number, found;
    string line, rest;
    longint cycle;
    int    address, data;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the register writes %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      found = $sscanf(line, "%h %h %h %s", cycle, address, data, rest);
      if (found <= 0) continue;
      if (found != 3 || address > 15 || data > 255) reader.refuse(path, number, line, "not a cycle, an address and a byte");
      if (cycle == 1) reader.refuse(path, number, line, "cycle 1 is the first reference edge's own cycle");
      if (writes > 0 && cycle < write_cycle[writes - 1]) reader.refuse(path, number, line, "cycles must not fall");
      if (writes > 0 && cycle == write_cycle[writes - 1] && cycle != 0) reader.refuse(path, number, line, "one write a cycle");
      if (writes == WRITES_MAX) reader.refuse(path, number, line, "too many writes");
      write_cycle[writes] = cycle;
      write_address[writes] = address[3:0];
      write_data[writes] = data[7:0];
      writes++;
    end
    $fclose(fd);
  endtask

  // Writes with cycle 0 are taken at time zero on a clock of the loader's own,
  // after a reset, so that a preset costs no reference cycles. ngspice's clk
  // rises with the supply ramp, so it drives the logic only from its first
  // falling edge, the first reference edge; rising clk edges are then counted
  // from 1, and a write with cycle C >= 2 is driven after edge C - 1 and taken
  // by edge C.
  int log_file = 0;
  int feedback_file = 0;

  // ngspice evaluates any name=value in a model line, so the files have fixed
  // names in the run folder rather than plusargs
  initial begin
    configure("parameters.txt");
    read_writes("writes.hex");
    log_file = $fopen("logic.log", "w");
    if (log_file == 0) $fatal(1, "cannot write logic.log");
    $fwrite(log_file, "cycle time_s count integrator_lsb fine_code coarse state lock lock_gain dco_hz\n");
    feedback_file = $fopen("feedback.txt", "w");
    if (feedback_file == 0) $fatal(1, "cannot write feedback.txt");

    #0.001 rst_n = 1'b0;
    #0.001 rst_n = 1'b1;
    while (next_write < writes && write_cycle[next_write] == 0) begin
      addr  = write_address[next_write];
      wdata = write_data[next_write];
      we    = 1'b1;
      #0.002 loader_clock = 1'b1;
      #0.002 loader_clock = 1'b0;
      next_write++;
    end
    we = 1'b0;
    // one more loader edge, at which a preset enters TRACK
    #0.002 loader_clock = 1'b1;
    #0.002 loader_clock = 1'b0;
    @(negedge clk) armed = 1'b1;
  end

  longint edge_count = 0;
  always @(posedge clk) begin
    if (armed) begin
      edge_count <= edge_count + 1;
      if (next_write < writes && write_cycle[next_write] == edge_count + 2) begin
        addr       <= write_address[next_write];
        wdata      <= write_data[next_write];
        we         <= 1'b1;
        next_write <= next_write + 1;
      end else begin
        we <= 1'b0;
      end
    end
  end

  // Line n covers clk edge n to edge n + 1: the count that edge n sampled, the
  // state that it left, and the oscillator's mean frequency up to edge n + 1,
  // so it is written at that edge.
  real   last_edge_s, last_cycles;
  string line;
  always @(posedge clk) begin : record
    real edge_s, edge_cycles;
    if (armed) begin
      edge_s = $realtime * 1e-9;
      edge_cycles = oscillator.cycles_at(edge_s);
      if (edge_count >= 1) begin
        $fwrite(log_file, "%s %.6f\n", line, (edge_cycles - last_cycles) / (edge_s - last_edge_s));
        $fflush(log_file);
      end
      last_edge_s = edge_s;
      last_cycles = edge_cycles;
      #0.000001;
      line = $sformatf("%0d %.15e %0d %.9f %0d %0d %0d %0d %.9f", edge_count, edge_s, logic_core.count,
                       real'(logic_core.integrator) / real'(1 << logic_core.FRACTION), logic_core.fine_code,
                       logic_core.coarse, logic_core.state, logic_core.lock,
                       real'(logic_core.lock_gain) / real'(1 << logic_core.GAIN_FRACTION));
    end
  end

  always @(posedge feedback) begin
    $fwrite(feedback_file, "%.15e\n", $realtime * 1e-9);
    $fflush(feedback_file);
  end

endmodule

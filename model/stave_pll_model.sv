`timescale 1ns / 1fs

module stave_pll_model;

  stave_model_file reader ();

  localparam int WRITES_MAX = 4096;

  logic       rst_n;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       clk, lock;

  stave_loop_model loop (
      .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .clk(clk), .lock(lock)
  );

  // the run
  longint cycles = 0;
  longint edges_from = 0;
  longint write_cycle [0:WRITES_MAX-1];
  logic [3:0] write_address [0:WRITES_MAX-1];
  logic [7:0] write_data [0:WRITES_MAX-1];
  int writes = 0;
  int log_file = 0;
  int edges_file = 0;

  // the reference model's table of per-edge offsets holds as many
  localparam int OFFSET_EDGES = 8192;

  localparam int STIMULI = 12;
  string stimulus_names [0:STIMULI-1] = '{"cycles", "reference_hz", "start_phase_s", "phase_step_s",
      "phase_step_cycle", "frequency_step_ppm", "frequency_step_cycle", "modulation_s", "modulation_hz",
      "noise_s", "seed", "edges_from"};

  task automatic read_stimulus(input string path);
    int    fd, status, index, number, which;
    string line, name;
    real   value;
    bit    given [0:STIMULI-1];
    bit    offset_given [1:OFFSET_EDGES];
    real   noise_s;
    longint seed;
    if (loop.reference_source.OFFSETS_MAX != OFFSET_EDGES)
      $fatal(1, "the reference model's offset table is not %0d long", OFFSET_EDGES);
    foreach (given[i]) given[i] = 1'b0;
    foreach (offset_given[n]) offset_given[n] = 1'b0;
    seed = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the stimulus file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      reader.parse(line, status, name, index, value);
      if (status < 0) reader.refuse(path, number, line, "not a name and a number");
      if (status == 0) continue;
      if (name == "edge_offset_s") begin
        if (index < 1 || index > OFFSET_EDGES)
          reader.refuse(path, number, line, "not the number of a rising edge within the table");
        if (offset_given[index]) reader.refuse(path, number, line, "given twice");
        offset_given[index] = 1'b1;
        loop.reference_source.edge_offset_s[index] = value;
        continue;
      end
      if (index >= 0) reader.refuse(path, number, line, "not a name and a number");
      which = -1;
      for (int i = 0; i < STIMULI; i++) if (name == stimulus_names[i]) which = i;
      if (which < 0) reader.refuse(path, number, line, "unknown name");
      if (given[which]) reader.refuse(path, number, line, "given twice");
      given[which] = 1'b1;
      case (which)
        0: cycles = longint'(value);
        1: loop.reference_source.reference_hz = value;
        2: loop.reference_source.start_phase_s = value;
        3: loop.reference_source.phase_step_s = value;
        4: loop.reference_source.phase_step_cycle = longint'(value);
        5: loop.reference_source.frequency_step_ppm = value;
        6: loop.reference_source.frequency_step_cycle = longint'(value);
        7: loop.reference_source.modulation_s = value;
        8: loop.reference_source.modulation_hz = value;
        9: noise_s = value;
        10: seed = longint'(value);
        default: edges_from = longint'(value);
      endcase
    end
    $fclose(fd);
    if (cycles < 1) $fatal(1, "%s: cycles must be at least 1", path);
    if (loop.reference_source.reference_hz <= 0.0) $fatal(1, "%s: reference_hz must be positive", path);
    if (given[9]) begin
      if (noise_s < 0.0) $fatal(1, "%s: negative noise_s", path);
      loop.detector.noise_s = noise_s;
    end
    loop.detector.seed = 32'(seed);
  endtask

  // lines of cycle, address and data in hex, cycles rising from 3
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
      if (found != 3 || address > 15 || data > 255)
        reader.refuse(path, number, line, "not a cycle, an address and a byte");
      if (cycle < 3) reader.refuse(path, number, line, "the logic is in reset until rising edge 3");
      if (writes > 0 && cycle <= write_cycle[writes - 1]) reader.refuse(path, number, line, "cycles must rise");
      if (writes == WRITES_MAX) reader.refuse(path, number, line, "too many writes");
      write_cycle[writes] = cycle;
      write_address[writes] = address[3:0];
      write_data[writes] = data[7:0];
      writes++;
    end
    $fclose(fd);
  endtask

  initial begin
    string path;
    rst_n = 1'b0;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "+parameters=FILE is required");
    loop.configure(path);
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "+stimulus=FILE is required");
    read_stimulus(path);
    if ($value$plusargs("writes=%s", path)) read_writes(path);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "+log=FILE is required");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "cannot write the log %s", path);
    $fwrite(log_file, "cycle reference_s feedback_s count integrator_lsb fine_code coarse state lock lock_gain");
    $fwrite(log_file, " flags dither_lsb dco_hz\n");
    if ($value$plusargs("edges600=%s", path)) begin
      edges_file = $fopen(path, "w");
      if (edges_file == 0) $fatal(1, "cannot write the edges %s", path);
    end
    loop.reference_source.started = 1'b1;
  end

  // rising clk edges counted from 1; rst_n is released at edge 2, and a write
  // for cycle C is driven after edge C - 1 and taken by edge C
  longint edge_count = 0;
  int     next_write = 0;
  always @(posedge clk) begin
    edge_count <= edge_count + 1;
    if (edge_count + 1 >= 2) rst_n <= 1'b1;
    if (next_write < writes && write_cycle[next_write] == edge_count + 2) begin
      addr       <= write_address[next_write];
      wdata      <= write_data[next_write];
      we         <= 1'b1;
      next_write <= next_write + 1;
    end else begin
      we <= 1'b0;
    end
  end

  // Cycle n runs from clk edge n to edge n + 1. Its line holds the conversion
  // that edge n samples, the state the logic takes at edge n, and the
  // oscillator's mean frequency up to edge n + 1, so it is written then.
  real    last_edge_s, last_cycles;
  string  line;
  always @(posedge clk) begin : record
    real edge_s, edge_cycles;
    string feedback_text;
    edge_s = $realtime * 1e-9;
    edge_cycles = loop.oscillator.cycles_at(edge_s);
    if (edge_count >= 1) begin
      $fwrite(log_file, "%s %.6f\n", line, (edge_cycles - last_cycles) / (edge_s - last_edge_s));
    end
    if (edge_count >= cycles) begin
      $fclose(log_file);
      if (edges_file != 0) $fclose(edges_file);
      $finish;
    end
    last_edge_s = edge_s;
    last_cycles = edge_cycles;
    #0.000001;
    if (loop.detector.feedback_seen) feedback_text = $sformatf("%.15e", loop.detector.feedback_s);
    else feedback_text = "nan";
    line = $sformatf("%0d %.15e %s %0d %.9f %0d %0d %0d %0d %.9f %0d %.9f", edge_count, loop.detector.reference_s, feedback_text,
                     loop.logic_core.count, real'(loop.logic_core.integrator) / real'(1 << loop.logic_core.FRACTION),
                     loop.logic_core.fine_code, loop.logic_core.coarse, loop.logic_core.state, loop.logic_core.lock,
                     real'(loop.logic_core.lock_gain) / real'(1 << loop.logic_core.GAIN_FRACTION),
                     {loop.logic_core.acquire_fail, loop.logic_core.cal_fail, loop.logic_core.no_band,
                      loop.logic_core.loss_of_lock},
                     real'(loop.logic_core.dither) / real'(1 << loop.logic_core.FRACTION));
  end

  always @(posedge loop.clk600) begin
    if (edges_file != 0 && edge_count >= edges_from) $fwrite(edges_file, "%.15e\n", $realtime * 1e-9);
  end

endmodule

`timescale 1ns / 1fs

module stave_dco_model (
    input  logic [6:0]  coarse,
    input  logic [21:0] fine,
    output logic        clock
);

  stave_model_file reader ();

  real band_low_hz [0:127];
  real band_high_hz [0:127];
  real segment_weight [0:14];
  real unit_weight [0:6];
  bit  configured = 1'b0;

  // The phase is whole cycles counted from the first rising edge, and it runs
  // at frequency_hz from anchor_s, where the bank last switched.
  real frequency_hz = 0.0;
  real anchor_s = 0.0;
  real anchor_cycles = 0.0;
  bit  running = 1'b0;

  initial clock = 1'b0;

  task automatic read_parameters(input string path);
    int    fd, status, index, number;
    string line, name;
    real   value;
    bit    seen_low [0:127];
    bit    seen_high [0:127];
    bit    seen_segment [0:14];
    bit    seen_unit [0:6];
    real   total;
    foreach (seen_low[k]) seen_low[k] = 1'b0;
    foreach (seen_high[k]) seen_high[k] = 1'b0;
    foreach (seen_segment[i]) seen_segment[i] = 1'b0;
    foreach (seen_unit[j]) seen_unit[j] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      reader.parse(line, status, name, index, value);
      if (status < 0) reader.refuse(path, number, line, "not a name and a number");
      if (status == 0) continue;
      if (name == "band_low_hz") begin
        if (index < 0 || index > 127) reader.refuse(path, number, line, "band index outside 0 to 127");
        if (seen_low[index]) reader.refuse(path, number, line, "given twice");
        band_low_hz[index] = value;
        seen_low[index] = 1'b1;
      end else if (name == "band_high_hz") begin
        if (index < 0 || index > 127) reader.refuse(path, number, line, "band index outside 0 to 127");
        if (seen_high[index]) reader.refuse(path, number, line, "given twice");
        band_high_hz[index] = value;
        seen_high[index] = 1'b1;
      end else if (name == "segment_weight") begin
        if (index < 0 || index > 14) reader.refuse(path, number, line, "segment index outside 0 to 14");
        if (seen_segment[index]) reader.refuse(path, number, line, "given twice");
        segment_weight[index] = value;
        seen_segment[index] = 1'b1;
      end else if (name == "unit_weight") begin
        if (index < 0 || index > 6) reader.refuse(path, number, line, "unit index outside 0 to 6");
        if (seen_unit[index]) reader.refuse(path, number, line, "given twice");
        unit_weight[index] = value;
        seen_unit[index] = 1'b1;
      end
    end
    $fclose(fd);

    foreach (seen_low[k]) if (!seen_low[k] || !seen_high[k]) $fatal(1, "%s: band %0d is missing", path, k);
    total = 0.0;
    foreach (seen_segment[i]) begin
      if (!seen_segment[i]) $fatal(1, "%s: segment_weight[%0d] is missing", path, i);
      total += segment_weight[i];
    end
    foreach (seen_unit[j]) begin
      if (!seen_unit[j]) $fatal(1, "%s: unit_weight[%0d] is missing", path, j);
      total += unit_weight[j];
    end
    if (total < 0.999 || total > 1.001) $fatal(1, "%s: the fine weights sum to %f, not 1", path, total);
    configured = 1'b1;
  endtask

  function automatic real tuning(input logic [6:0] band, input logic [21:0] lines);
    real share;
    share = 0.0;
    for (int i = 0; i < 15; i++) if (lines[i]) share += segment_weight[i];
    for (int j = 0; j < 7; j++) if (lines[15 + j]) share += unit_weight[j];
    return band_low_hz[band] + (band_high_hz[band] - band_low_hz[band]) * share;
  endfunction

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real cycles_at(input real time_s);
    return anchor_cycles + (time_s - anchor_s) * frequency_hz;
  endfunction

  // Carry the phase over at the old frequency and move the pending edge. A
  // bank switch calls this, and so must a bench that changes the bands while
  // the oscillator runs.
  task automatic retune();
    if (running) begin
      anchor_cycles = cycles_at(now_s());
      anchor_s = now_s();
      frequency_hz = ($isunknown(coarse) || $isunknown(fine)) ? 0.0 : tuning(coarse, fine);
      disable oscillate.pending;
    end
  endtask

  always @(coarse or fine) retune();

  // Rising edges fall where the phase crosses a whole cycle, and each falling
  // edge half a period after its rising edge.
  initial begin : oscillate
    longint next;
    real    delay_s;
    bit     due;
    while (!configured || $isunknown(coarse) || $isunknown(fine)) @(configured or coarse or fine);
    anchor_s = now_s();
    anchor_cycles = 0.0;
    frequency_hz = tuning(coarse, fine);
    running = 1'b1;
    next = 0;
    forever begin
      due = 1'b0;
      begin : pending
        if (frequency_hz > 0.0) begin
          delay_s = anchor_s + (next - anchor_cycles) / frequency_hz - now_s();
          #((delay_s > 0.0 ? delay_s : 0.0) * 1e9);
          due = 1'b1;
        end else begin
          @(coarse or fine);
        end
      end
      if (due) begin
        clock = 1'b1;
        clock <= #(0.5e9 / frequency_hz) 1'b0;
        next++;
      end
    end
  end

endmodule

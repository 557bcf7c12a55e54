`timescale 1ns / 1fs

module stave_divider_model (
    input  logic clock,
    input  logic fb_rst,
    output logic clk600,
    output logic clk200,
    output logic feedback
);

  stave_model_file reader ();

  real clk600_delay_s = 0.0;
  real clk200_delay_s = 0.0;
  real feedback_delay_s = 0.0;
  int  release_cycles = 0;
  bit  configured = 1'b0;

  // oscillator rising edges counted from 0; the /2 and /3 run from the first
  longint cycle = -1;
  longint next_feedback = -1;
  longint feedback_fall = -1;
  bit     held = 1'b1;

  initial begin
    clk600 = 1'b0;
    clk200 = 1'b0;
    feedback = 1'b0;
  end

  task automatic read_parameters(input string path);
    int    fd, status, index, number;
    string line, name;
    real   value;
    bit    seen [0:3];
    foreach (seen[i]) seen[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      reader.parse(line, status, name, index, value);
      if (status < 0) reader.refuse(path, number, line, "not a name and a number");
      if (status == 0) continue;
      if (name == "clk600_delay_s") begin
        if (seen[0] || index >= 0) reader.refuse(path, number, line, "given twice or indexed");
        clk600_delay_s = value;
        seen[0] = 1'b1;
      end else if (name == "clk200_delay_s") begin
        if (seen[1] || index >= 0) reader.refuse(path, number, line, "given twice or indexed");
        clk200_delay_s = value;
        seen[1] = 1'b1;
      end else if (name == "feedback_delay_s") begin
        if (seen[2] || index >= 0) reader.refuse(path, number, line, "given twice or indexed");
        feedback_delay_s = value;
        seen[2] = 1'b1;
      end else if (name == "divider_release_cycles") begin
        if (seen[3] || index >= 0) reader.refuse(path, number, line, "given twice or indexed");
        release_cycles = int'(value);
        if (value != release_cycles || value < 1) reader.refuse(path, number, line, "not a whole number of cycles");
        seen[3] = 1'b1;
      end
    end
    $fclose(fd);
    if (!seen[0]) $fatal(1, "%s: clk600_delay_s is missing", path);
    if (!seen[1]) $fatal(1, "%s: clk200_delay_s is missing", path);
    if (!seen[2]) $fatal(1, "%s: feedback_delay_s is missing", path);
    if (!seen[3]) $fatal(1, "%s: divider_release_cycles is missing", path);
    configured = 1'b1;
  endtask

  // The /5 is held while fb_rst is high. Its first output edge after release
  // comes release_cycles oscillator cycles after the first edge that raises
  // clk200 once fb_rst is low, and every 30 cycles after that; it stays high
  // for two clk200 cycles.
  always @(posedge clock) begin
    cycle++;
    if (cycle % 2 == 0) clk600 <= #(clk600_delay_s * 1e9) 1'b1;
    else clk600 <= #(clk600_delay_s * 1e9) 1'b0;
    if (cycle % 6 == 0) clk200 <= #(clk200_delay_s * 1e9) 1'b1;
    if (cycle % 6 == 2) clk200 <= #(clk200_delay_s * 1e9) 1'b0;

    if (fb_rst !== 1'b0) begin
      if (!held) feedback <= #(feedback_delay_s * 1e9) 1'b0;
      held = 1'b1;
      next_feedback = -1;
      feedback_fall = -1;
    end else if (held && cycle % 6 == 0) begin
      held = 1'b0;
      next_feedback = cycle + release_cycles;
    end

    if (cycle == next_feedback) begin
      feedback <= #(feedback_delay_s * 1e9) 1'b1;
      next_feedback = cycle + 30;
      feedback_fall = cycle + 12;
    end
    if (cycle == feedback_fall) feedback <= #(feedback_delay_s * 1e9) 1'b0;
  end

endmodule

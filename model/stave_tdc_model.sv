`timescale 1ns / 1fs

module stave_tdc_model (
    input  logic       reference,
    input  logic       feedback,
    output logic [7:0] code
);

  stave_model_file reader ();

  // a conversion without a feedback edge reads 8 this long after the reference edge
  localparam real MISSING_S = 3e-9;

  localparam int IDLE = 0;
  localparam int UP = 1;
  localparam int DOWN = 2;

  real    threshold_s [1:8];
  real    noise_s = 0.0;
  integer seed = 1;
  bit     configured = 1'b0;

  // the last conversion's edges, feedback_seen low when it had none
  real reference_s = 0.0;
  real feedback_s = 0.0;
  bit  feedback_seen = 1'b0;
  int  conversions = 0;

  int  front = IDLE;
  real up_s, down_s;

  initial code = 8'h00;

  task automatic read_parameters(input string path);
    int    fd, status, index, number;
    string line, name;
    real   value;
    bit    seen [0:8];
    foreach (seen[i]) seen[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      reader.parse(line, status, name, index, value);
      if (status < 0) reader.refuse(path, number, line, "not a name and a number");
      if (status == 0) continue;
      if (name == "tdc_threshold_s") begin
        if (index < 1 || index > 8) reader.refuse(path, number, line, "threshold index outside 1 to 8");
        if (seen[index]) reader.refuse(path, number, line, "given twice");
        threshold_s[index] = value;
        seen[index] = 1'b1;
      end else if (name == "tdc_noise_s") begin
        if (value < 0.0) reader.refuse(path, number, line, "negative noise");
        if (seen[0] || index >= 0) reader.refuse(path, number, line, "given twice or indexed");
        noise_s = value;
        seen[0] = 1'b1;
      end
    end
    $fclose(fd);
    if (!seen[0]) $fatal(1, "%s: tdc_noise_s is missing", path);
    for (int k = 1; k <= 8; k++) begin
      if (!seen[k]) $fatal(1, "%s: tdc_threshold_s[%0d] is missing", path, k);
      if (k > 1 && threshold_s[k] <= threshold_s[k - 1]) $fatal(1, "%s: tdc_threshold_s[%0d] does not rise", path, k);
    end
    configured = 1'b1;
  endtask

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // feedback minus reference at the inputs, with the seeded time error
  task automatic convert(input real reference_time_s, input real feedback_time_s);
    real lag_s;
    int  count;
    lag_s = feedback_time_s - reference_time_s;
    if (noise_s > 0.0) lag_s += noise_s * $dist_normal(seed, 0, 1000000) * 1e-6;
    count = 0;
    for (int k = 1; k <= 8; k++) if (lag_s >= threshold_s[k]) count = k;
    code = 8'((16'd1 << count) - 16'd1);
    reference_s = reference_time_s;
    feedback_s = feedback_time_s;
    feedback_seen = 1'b1;
    conversions++;
  endtask

  // Phase-frequency front end: the first edge of a pair sets UP or DOWN and
  // the second converts. A second reference edge while UP is held, or a
  // second feedback edge while DOWN is held, is ignored, so a slip keeps the
  // sign of the saturated code.
  always @(posedge reference) begin
    if (front == DOWN) begin
      front = IDLE;
      convert(now_s(), down_s);
    end else if (front == IDLE) begin : waiting
      real mine;
      front = UP;
      up_s = now_s();
      mine = up_s;
      #(MISSING_S * 1e9);
      if (front == UP && up_s == mine) begin
        code = 8'hff;
        reference_s = up_s;
        feedback_seen = 1'b0;
        conversions++;
      end
    end
  end

  always @(posedge feedback) begin
    if (front == UP) begin
      front = IDLE;
      convert(up_s, now_s());
    end else if (front == IDLE) begin
      front = DOWN;
      down_s = now_s();
    end
  end

endmodule

`timescale 1ns / 1fs

module stave_loop_model (
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       clk,
    output logic       lock
);

  stave_model_file reader ();

  logic        reference, reference_at_tdc;
  logic        clk200, clk600, feedback, oscillator_clock;
  logic [7:0]  code;
  logic [6:0]  coarse;
  logic [21:0] fine;
  logic        fb_rst;

  real logic_delay_s = 0.0;

  // the logic runs on the inverted reference
  stave_reference_model reference_source (
      .source(reference), .reference(reference_at_tdc)
  );
  assign clk = ~reference;

  stave_ctrl logic_core (
      .clk(clk), .clk200(clk200), .rst_n(rst_n), .code(code), .addr(addr), .wdata(wdata), .we(we),
      .rdata(rdata), .coarse(coarse), .fine(fine), .fb_rst(fb_rst), .lock(lock)
  );

  // bank lines and the /5's reset switch logic_delay_s after the clock edge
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

  stave_tdc_model detector (
      .reference(reference_at_tdc), .feedback(feedback), .code(code)
  );

  // every name in the file belongs to one of the blocks
  task automatic configure(input string path);
    int    fd, status, index, number;
    string line, name;
    real   value;
    bit    seen [0:1];
    seen[0] = 1'b0;
    seen[1] = 1'b0;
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
      end else if (name == "tdc_noise_s" || name == "feedback_delay_s" || name == "clk600_delay_s"
                   || name == "clk200_delay_s" || name == "divider_release_cycles") begin
        if (index >= 0) reader.refuse(path, number, line, "not an array");
      end else if (name == "reference_delay_s") begin
        if (index >= 0 || seen[0]) reader.refuse(path, number, line, "given twice or indexed");
        reference_source.delay_s = value;
        seen[0] = 1'b1;
      end else if (name == "logic_delay_s") begin
        if (index >= 0 || seen[1] || value < 0.0) reader.refuse(path, number, line, "given twice, indexed or negative");
        logic_delay_s = value;
        seen[1] = 1'b1;
      end else begin
        reader.refuse(path, number, line, "unknown name");
      end
    end
    $fclose(fd);
    if (!seen[0]) $fatal(1, "%s: reference_delay_s is missing", path);
    if (!seen[1]) $fatal(1, "%s: logic_delay_s is missing", path);
    oscillator.read_parameters(path);
    dividers.read_parameters(path);
    detector.read_parameters(path);
  endtask

endmodule

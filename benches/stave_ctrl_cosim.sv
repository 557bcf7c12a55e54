`timescale 1ps / 1ps

// d_cosim wrapper: ngspice's Icarus shim maps the top module's ports in
// declaration order, most significant bit first, and holds at most 32 bits a
// port, so the outputs are one vector of 31 bits.
module stave_ctrl_cosim (
    input  wire  [9:0]  inputs,         // clk, clk200, code[7:0]
    output wire  [30:0] outputs         // coarse[6:0], fb_rst, lock, fine[21:0]
);

  localparam int ENTRIES = 256;

  wire         clk = inputs[9];
  wire         clk200 = inputs[8];
  wire [7:0]   code = inputs[7:0];
  wire [21:0]  fine;
  wire [6:0]   coarse;
  wire [7:0]   rdata;
  wire         fb_rst;
  wire         lock;

  reg          rst_n = 1'b1;
  reg  [3:0]   addr = 4'd0;
  reg  [7:0]   wdata = 8'd0;
  reg          we = 1'b0;
  reg          loader_clock = 1'b0;
  reg          configured = 1'b0;
  wire         core_clock = configured ? clk : loader_clock;

  stave_ctrl logic_core (
      .clk(core_clock), .clk200(clk200), .rst_n(rst_n), .code(code), .addr(addr), .wdata(wdata),
      .we(we), .rdata(rdata), .coarse(coarse), .fine(fine), .fb_rst(fb_rst), .lock(lock)
  );

  assign outputs = {coarse, fb_rst, lock, fine};

  // register loader: writes.hex holds lines of cycle, address and data in hex,
  // cycles rising. Writes with cycle 0 are taken at time zero on a 100 GHz
  // clock of the loader's own, after a reset and before the first reference
  // edge, so that a preset costs the deck no reference cycles. A write with
  // cycle C >= 2 is driven after rising clk edge C - 1 and taken by edge C.
  reg [15:0] write_cycle [0:ENTRIES-1];
  reg [3:0]  write_address [0:ENTRIES-1];
  reg [7:0]  write_data [0:ENTRIES-1];
  integer    writes = 0;
  integer    cycle = 0;
  integer    next = 0;

  initial begin
    integer file, found;
    file = $fopen("writes.hex", "r");
    if (file == 0) begin
      $display("error: no writes.hex");
      $finish;
    end
    found = 3;
    while (found == 3 && writes < ENTRIES) begin
      found = $fscanf(file, "%h %h %h\n", write_cycle[writes], write_address[writes], write_data[writes]);
      if (found == 3) writes = writes + 1;
    end
    if (!$feof(file)) $display("error: writes.hex holds a line that is not cycle, address and data");
    $fclose(file);
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    while (next < writes && write_cycle[next] == 16'd0) begin
      addr  = write_address[next];
      wdata = write_data[next];
      we    = 1'b1;
      #5 loader_clock = 1'b1;
      #5 loader_clock = 1'b0;
      next  = next + 1;
    end
    we = 1'b0;
    #2 configured = 1'b1;
  end

  always @(posedge clk) begin
    if (configured) begin
      cycle <= cycle + 1;
      if (next < writes && write_cycle[next] == cycle + 2) begin
        addr  <= write_address[next];
        wdata <= write_data[next];
        we    <= 1'b1;
        next  <= next + 1;
      end else begin
        we <= 1'b0;
      end
    end
  end

  // logic.log, one line a rising clk edge: the count sampled at the edge, and
  // the integrator, the fine word with its seven integer and ten fractional
  // bits, the code on the bank, the state, the lock flag and the lock gain
  // that the edge left. The line is written at the falling edge,
  // once the edge's updates have settled.
  integer log_file;
  real    edge_time;
  integer edge_count;
  integer edge_number = 0;

  initial begin
    log_file = $fopen("logic.log", "w");
    $fdisplay(log_file, "cycle time_s count integrator_lsb word_lsb fine_code state lock lock_gain");
  end

  always @(posedge clk) begin
    if (configured) begin
      edge_time   = $realtime * 1e-12;
      edge_count  = logic_core.count;
      edge_number = edge_number + 1;
    end
  end

  always @(negedge clk) begin
    if (configured && edge_number > 0) begin
      $fdisplay(log_file, "%0d %.6e %0d %.9f %.6f %0d %0d %0d %.6f", edge_number, edge_time, edge_count,
                $itor(logic_core.integrator) / (2.0 ** logic_core.FRACTION), $itor(logic_core.fine_word) / 1024.0,
                8 * $countones(fine[14:0]) + $countones(fine[21:15]), logic_core.state, lock,
                $itor(logic_core.lock_gain) / (2.0 ** logic_core.GAIN_FRACTION));
      $fflush(log_file);
    end
  end

endmodule

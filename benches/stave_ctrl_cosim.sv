`timescale 1ps / 1ps

// d_cosim wrapper: ngspice's Icarus shim maps the top module's ports in
// declaration order, most significant bit first, and holds at most 32 bits a
// port, so the outputs are one vector cut into 32-bit ports.
module stave_ctrl_cosim (
    input  wire  [8:0]  inputs,         // clk, code[7:0]
    output wire  [31:0] fine_127_96,
    output wire  [31:0] fine_95_64,
    output wire  [31:0] fine_63_32,
    output wire  [31:0] fine_31_0,
    output wire  [18:0] status          // coarse[6:0], fb_rst, lock, fine word integer part[6:0], state[2:0]
);

  localparam int ENTRIES = 256;

  wire         clk = inputs[8];
  wire [7:0]   code = inputs[7:0];
  wire [127:0] fine;
  wire [6:0]   coarse;
  wire [7:0]   rdata;
  wire         fb_rst;
  wire         lock;

  reg          rst_n = 1'b1;
  reg  [3:0]   addr = 4'd0;
  reg  [7:0]   wdata = 8'd0;
  reg          we = 1'b0;

  stave_ctrl logic_core (
      .clk(clk), .rst_n(rst_n), .code(code), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .coarse(coarse), .fine(fine), .fb_rst(fb_rst), .lock(lock)
  );

  assign {fine_127_96, fine_95_64, fine_63_32, fine_31_0} = fine;
  assign status = {coarse, fb_rst, lock, logic_core.fine_word[16:10], logic_core.state};

  // register loader: writes.hex holds lines of cycle, address and data in hex,
  // cycles rising. A write with cycle C is driven after rising edge C - 1 and
  // taken by rising edge C. rst_n is low through rising edge 2, so the first
  // usable cycle is 3.
  reg [15:0] writes [0:3*ENTRIES-1];
  integer    cycle = 0;
  integer    next = 0;

  initial begin
    for (int i = 0; i < 3 * ENTRIES; i++) writes[i] = 16'hffff;
    $readmemh("writes.hex", writes);
    #1 rst_n = 1'b0;
  end

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (cycle + 1 >= 2) rst_n <= 1'b1;
    if (next < ENTRIES && writes[3*next] == cycle + 2) begin
      addr  <= writes[3*next+1][3:0];
      wdata <= writes[3*next+2][7:0];
      we    <= 1'b1;
      next  <= next + 1;
    end else begin
      we <= 1'b0;
    end
  end

endmodule

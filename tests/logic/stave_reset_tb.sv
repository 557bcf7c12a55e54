`timescale 1ns / 1ps

module stave_reset_tb;

  logic        clk = 1'bx;
  logic        clk200 = 1'bx;
  logic        rst_n = 1'bx;
  logic [7:0]  code = 8'bx;
  logic [3:0]  addr = 4'bx;
  logic [7:0]  wdata = 8'bx;
  logic        we = 1'bx;
  logic [7:0]  rdata;
  logic [6:0]  coarse;
  logic [21:0] fine;
  logic        fb_rst;
  logic        lock;

  stave_ctrl dut (.*);

  logic [38:0] outputs;
  assign outputs = {rdata, coarse, fine, fb_rst, lock};

  bit clocks_on = 1'b0;
  always #12.5 if (clocks_on) clk = ~clk;
  always #2.5 if (clocks_on) clk200 = ~clk200;

  int unknown_outputs = 0;
  int checks = 0;

  // every output bit that is X or Z counts
  task automatic inspect(input string when);
    int unknown;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown++;
    if (unknown != 0) $display("%0d unknown output bits %s: %b", unknown, when, outputs);
    unknown_outputs += unknown;
    checks++;
  endtask

  initial begin
    // reset with every input unknown and no clock
    #1;
    rst_n = 1'b0;
    #1;
    inspect("after reset with unknown inputs and no clock");

    // clocks start, inputs still unknown, reset held
    clk = 1'b0;
    clk200 = 1'b0;
    clocks_on = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1;
      inspect("on clock edges in reset with unknown inputs");
    end

    // release into the cold start; the search, acquisition and the rest run on known inputs
    code = 8'h0f;
    addr = 4'd10;
    wdata = 8'd0;
    we = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < 4000; i++) begin
      @(posedge clk);
      #1;
      inspect("running");
      code = 8'((16'd1 << ($urandom % 9)) - 16'd1);
      addr = 4'($urandom % 13);
    end

    // asynchronous reset in mid-run, inputs unknown again
    #3;
    code = 8'bx;
    addr = 4'bx;
    wdata = 8'bx;
    we = 1'bx;
    rst_n = 1'b0;
    #1;
    inspect("after an asynchronous reset in mid-run");
    repeat (4) begin
      @(posedge clk);
      #1;
      inspect("on clock edges in that reset");
    end

    $display("reset checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

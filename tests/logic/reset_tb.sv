`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       disc = 1'b0;
  logic       cfg_shift = 1'b0;
  logic       cfg_din = 1'b0;
  logic       rd_shift = 1'b0;
  logic       rd_dout;
  logic       pd;
  logic       boost;
  logic       park;
  logic [3:0] trim;
  logic [1:0] krum;
  logic       overflow;

  cestot_logic dut (.*);

  always #5 clk = ~clk;

  // every output of the module, bit by bit
  wire [$bits({rd_dout, pd, boost, park, trim, krum, overflow})-1:0] outputs =
    {rd_dout, pd, boost, park, trim, krum, overflow};

  logic [$bits(outputs)-1:0] unknown = '0;
  int edges = 0;

  // the first edge of reset loads the registers, so checks start at the second
  always @(posedge clk) begin
    edges++;
    if (edges > 1)
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
  end

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (64) @(negedge clk);
    @(posedge clk);
    #1;
    $display("output_bits = %0d", $bits(outputs));
    $display("edges_checked = %0d", edges - 1);
    $display("unknown_outputs = %0d", $countones(unknown));
    for (int i = 0; i < $bits(outputs); i++)
      if (unknown[i])
        $display("unknown: bit %0d of {rd_dout, pd, boost, park, trim, krum, overflow}", i);
    $display("reset test finished");
    $finish;
  end

endmodule

module cestot_logic_cosim (
  input  logic [6:0]  digital_in,
  output logic [10:0] digital_out
);

  logic       clk;
  logic       rst_n;
  logic       enable;
  logic       disc;
  logic       cfg_shift;
  logic       cfg_din;
  logic       rd_shift;
  logic       rd_dout;
  logic       pd;
  logic       boost;
  logic       park;
  logic [3:0] trim;
  logic [1:0] krum;
  logic       overflow;

  // d_cosim maps its first port to the vector msb, so both lists below
  // read in the order of the d_cosim instance
  assign {clk, rst_n, enable, disc, cfg_shift, cfg_din, rd_shift} = digital_in;
  assign digital_out = {rd_dout, pd, boost, park, trim, krum, overflow};

  cestot_logic channel_logic (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .disc      (disc),
    .cfg_shift (cfg_shift),
    .cfg_din   (cfg_din),
    .rd_shift  (rd_shift),
    .rd_dout   (rd_dout),
    .pd        (pd),
    .boost     (boost),
    .park      (park),
    .trim      (trim),
    .krum      (krum),
    .overflow  (overflow)
  );

endmodule

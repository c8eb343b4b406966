module cestot_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       disc,
  input  logic       cfg_shift,
  input  logic       cfg_din,
  input  logic       rd_shift,
  output logic       rd_dout,
  output logic       pd,
  output logic       boost,
  output logic       park,
  output logic [3:0] trim,
  output logic [1:0] krum,
  output logic       overflow
);

  localparam int         CONFIG_BITS = 166;
  localparam logic [9:0] BOOST_CLOCKS = 10'd150;
  localparam logic [9:0] PARK_CLOCKS = 10'd200;
  // disc stays blanked for 4 us after the park release, because over mismatch the precharge of
  // lk can be off by 35 mV, and out then lies below vth for up to 3.5 us while the holder settles
  localparam logic [9:0] ARM_CLOCKS = 10'd600;
  localparam logic [9:0] TOT_MAX = 10'd1023;
  localparam logic [3:0] TRIM_MID = 4'b1000;

  logic [CONFIG_BITS-1:0] config_bits;
  logic [15:0][9:0]       threshold;
  logic [3:0]             trim_field;
  logic [1:0]             krum_field;

  logic         enable_meta;
  logic         enable_sync;

  logic [9:0]   wake_count;
  logic         armed;
  logic         counting;

  logic         disc_meta;
  logic         disc_sync;
  logic         disc_last;
  logic         tot_active;
  logic [9:0]   tot_count;
  logic         hit_valid;

  logic         bin_found;
  logic [3:0]   bin_found_index;
  logic [15:0]  bin_select;
  logic [255:0] bin_bits;
  logic [15:0]  bin_selected;
  logic [15:0]  bin_next;
  logic         read_accept;

  // configuration fields
  // threshold 0 msb is the first bit shifted in and krum bit 0 the last
  always_comb begin
    for (int i = 0; i < 16; i++)
      threshold[i] = config_bits[CONFIG_BITS-1-10*i -: 10];
  end
  assign trim_field = config_bits[5:2];
  assign krum_field = config_bits[1:0];

  // enable synchroniser
  // enable comes from the wearable's own clock domain, so every flop below
  // sees it only through these two
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= enable;
      enable_sync <= enable_meta;
    end
  end

  // configuration shift register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      config_bits <= '0;
      trim        <= TRIM_MID;
      krum        <= '0;
    end else if (!enable_sync) begin
      if (cfg_shift)
        config_bits <= {config_bits[CONFIG_BITS-2:0], cfg_din};
      // the trim field is stored offset by mid-scale, so a cleared
      // register drives code 8 and a reset channel is untrimmed
      trim <= trim_field ^ TRIM_MID;
      krum <= krum_field;
    end
  end

  // wake sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_count <= '0;
      pd         <= 1'b1;
      park       <= 1'b1;
      boost      <= 1'b0;
      armed      <= 1'b0;
    end else if (!enable_sync) begin
      wake_count <= '0;
      pd         <= 1'b1;
      park       <= 1'b1;
      boost      <= 1'b0;
      armed      <= 1'b0;
    end else begin
      if (wake_count != ARM_CLOCKS)
        wake_count <= wake_count + 10'd1;
      pd    <= 1'b0;
      boost <= wake_count < BOOST_CLOCKS;
      park  <= wake_count < PARK_CLOCKS;
      armed <= wake_count == ARM_CLOCKS;
    end
  end

  assign counting = enable_sync && armed;

  // disc synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      disc_meta <= 1'b0;
      disc_sync <= 1'b0;
      disc_last <= 1'b0;
    end else begin
      disc_meta <= disc;
      disc_sync <= disc_meta;
      disc_last <= disc_sync;
    end
  end

  // time over threshold
  // a count starts only on a rising edge seen while armed, so a pulse already
  // high at the end of blanking is not counted from its middle. tot_count
  // holds the finished count through the cycle in which hit_valid bins it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tot_active <= 1'b0;
      tot_count  <= '0;
      hit_valid  <= 1'b0;
      overflow   <= 1'b0;
    end else begin
      hit_valid <= 1'b0;
      if (read_accept)
        overflow <= 1'b0;

      if (!counting) begin
        tot_active <= 1'b0;
      end else if (disc_sync && !disc_last) begin
        tot_active <= 1'b1;
        tot_count  <= 10'd1;
      end else if (tot_active && disc_sync) begin
        if (tot_count != TOT_MAX)
          tot_count <= tot_count + 10'd1;
        if (tot_count == TOT_MAX - 10'd1)
          overflow <= 1'b1;
      end else if (tot_active) begin
        tot_active <= 1'b0;
        hit_valid  <= 1'b1;
      end
    end
  end

  // bin select
  always_comb begin
    bin_found       = 1'b0;
    bin_found_index = '0;
    for (int i = 0; i < 16; i++) begin
      if (tot_count >= threshold[i]) begin
        bin_found       = 1'b1;
        bin_found_index = 4'(i);
      end
    end
  end

  // The select is registered one-hot on every clock, so that the comparators and the bin
  // increment take a cycle each and no binary index fans out to all 256 bits. tot_count stops one
  // clock before hit_valid rises, so the registered select belongs to the finished count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bin_select <= '0;
    else
      bin_select <= bin_found ? 16'(1) << bin_found_index : '0;
  end

  assign read_accept = rd_shift && !enable_sync && !tot_active && !hit_valid;
  assign rd_dout = bin_bits[255];

  // selected word and its increment
  always_comb begin
    bin_selected = '0;
    for (int i = 0; i < 16; i++)
      if (bin_select[i])
        bin_selected = bin_selected | bin_bits[255-16*i -: 16];
  end
  assign bin_next = bin_selected + 16'd1;

  // bins and readout
  // bin 0 sits in the top word, so one left shift of the whole vector
  // reads bin 0 first and each bin msb first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bin_bits <= '0;
    end else if (read_accept) begin
      bin_bits <= bin_bits << 1;
    end else if (hit_valid && bin_selected != 16'hffff) begin
      for (int i = 0; i < 16; i++)
        if (bin_select[i])
          bin_bits[255-16*i -: 16] <= bin_next;
    end
  end

endmodule

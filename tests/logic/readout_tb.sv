`timescale 1ns / 1ps

module readout_tb;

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

  int failures = 0;

  logic [9:0]  threshold [16] = '{12, 20, 30, 42, 56, 72, 90, 110,
                                  132, 156, 182, 210, 240, 272, 306, 342};
  logic [3:0]  trim_field = 4'b0101;
  logic [1:0]  krum_field = 2'b10;
  logic [15:0] expected [16];
  logic [15:0] readout [16];

  cestot_logic dut (.*);

  always #5 clk = ~clk;

  task automatic check(input string name, input logic pass);
    if (pass) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s", name);
      failures++;
    end
  endtask

  function automatic int bin_of(input int tot);
    int index = -1;
    for (int i = 0; i < 16; i++)
      if (tot >= threshold[i])
        index = i;
    return index;
  endfunction

  task automatic clear_expected();
    for (int i = 0; i < 16; i++)
      expected[i] = '0;
  endtask

  // stimulus changes on the falling clock edge
  task automatic idle(input int clocks);
    repeat (clocks) @(negedge clk);
  endtask

  task automatic configure();
    logic [165:0] stream;
    for (int i = 0; i < 16; i++)
      stream[165-10*i -: 10] = threshold[i];
    stream[5:2] = trim_field;
    stream[1:0] = krum_field;
    for (int k = 165; k >= 0; k--) begin
      cfg_shift = 1'b1;
      cfg_din   = stream[k];
      idle(1);
    end
    cfg_shift = 1'b0;
    cfg_din   = 1'b0;
    idle(2);
  endtask

  task automatic wake();
    enable = 1'b1;
    idle(610);
  endtask

  task automatic sleep();
    enable = 1'b0;
    idle(3);
  endtask

  // the pulse starts 2 ns after a falling edge, away from either clock edge
  task automatic pulse(input int clocks, input logic record);
    #2 disc = 1'b1;
    #(10 * clocks) disc = 1'b0;
    idle(6);
    if (record && bin_of(clocks > 1023 ? 1023 : clocks) >= 0)
      expected[bin_of(clocks > 1023 ? 1023 : clocks)]++;
  endtask

  // the host samples rd_dout before each shift
  task automatic read_all();
    for (int k = 0; k < 256; k++) begin
      readout[k / 16][15 - k % 16] = rd_dout;
      rd_shift = 1'b1;
      idle(1);
    end
    rd_shift = 1'b0;
    idle(1);
  endtask

  function automatic logic readout_matches();
    for (int i = 0; i < 16; i++)
      if (readout[i] !== expected[i])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic int total_count();
    int sum = 0;
    for (int i = 0; i < 16; i++)
      sum += readout[i];
    return sum;
  endfunction

  task automatic show_bins(input string name);
    for (int i = 0; i < 16; i++)
      if (readout[i] !== 0 || expected[i] !== 0)
        $display("  %s bin %0d read %0d expected %0d", name, i, readout[i], expected[i]);
  endtask

  // enable raised at a phase against the clock, then dropped again
  // returns 1 when the wake runs its full sequence with pd, boost and park consistent on every edge
  task automatic wake_at_phase(input real phase, output logic consistent);
    int n_rise;
    int first_low;
    int boost_width;
    int park_width;
    logic [3:0] trim_before;
    logic [1:0] krum_before;

    consistent  = 1'b1;
    trim_before = trim;
    krum_before = krum;
    first_low   = -1;
    boost_width = 0;
    park_width  = 0;

    @(posedge clk);
    #(phase) enable = 1'b1;
    for (int n = 1; n <= 260; n++) begin
      @(posedge clk);
      #1;
      if (pd && (boost || !park))
        consistent = 1'b0;
      if (first_low < 0 && !pd)
        first_low = n;
      if (boost)
        boost_width++;
      if (!pd && park)
        park_width++;
    end
    if (first_low < 2 || first_low > 4 || boost_width != 150 || park_width != 200)
      consistent = 1'b0;

    #(phase) enable = 1'b0;
    for (int n = 1; n <= 5; n++) begin
      @(posedge clk);
      #1;
      if (pd && (boost || !park))
        consistent = 1'b0;
    end
    if (!pd || !park || boost || trim != trim_before || krum != krum_before)
      consistent = 1'b0;
    @(negedge clk);
  endtask

  real  phases [7] = '{0.0, 0.01, 2.5, 4.99, 5.0, 5.01, 9.99};
  logic phase_consistent;
  logic phases_consistent;
  int  pd_fall;
  int  boost_rise;
  int  boost_fall;
  int  park_fall;
  logic trim_stable;
  logic overflow_before;
  logic overflow_after;

  initial begin
    idle(3);
    rst_n = 1'b1;
    idle(2);

    // reset state
    check("reset outputs pd park high boost low", pd && park && !boost);
    check("reset trim mid-scale krum zero", trim == 4'd8 && krum == 2'd0);

    configure();
    check("configured trim and krum", trim == (trim_field ^ 4'b1000) && krum == krum_field);

    // wake sequence
    enable = 1'b1;
    pd_fall = -1;
    boost_rise = -1;
    boost_fall = -1;
    park_fall = -1;
    for (int n = 1; n <= 260; n++) begin
      @(posedge clk);
      #1;
      if (pd_fall < 0 && !pd) pd_fall = n;
      if (boost_rise < 0 && boost) boost_rise = n;
      if (boost_rise > 0 && boost_fall < 0 && !boost) boost_fall = n;
      if (park_fall < 0 && !park) park_fall = n;
    end
    @(negedge clk);
    $display("  wake pd falls at clock %0d, boost %0d to %0d, park falls at clock %0d",
             pd_fall, boost_rise, boost_fall, park_fall);
    check("wake pd falls on the third clock, after the enable synchroniser", pd_fall == 3);
    check("wake boost high for 150 clocks", boost_rise == 3 && boost_fall == 153);
    check("wake park high for 200 clocks", park_fall == 203);
    sleep();

    // enable edges at several phases against the clock
    phases_consistent = 1'b1;
    foreach (phases[i]) begin
      wake_at_phase(phases[i], phase_consistent);
      if (!phase_consistent) begin
        $display("  wake with enable %0.2f ns after a rising clock edge is inconsistent", phases[i]);
        phases_consistent = 1'b0;
      end
    end
    check("wake consistent for enable at seven phases against the clock", phases_consistent);

    // burst 1 with hits in the blanking window
    clear_expected();
    enable = 1'b1;
    idle(100);
    pulse(30, 1'b0);
    idle(100);
    pulse(30, 1'b0);
    idle(340);
    trim_stable = 1'b1;
    fork
      begin
        pulse(15, 1'b1);
        pulse(25, 1'b1);
        pulse(25, 1'b1);
        pulse(100, 1'b1);
        pulse(400, 1'b1);
      end
      begin
        // configuration toggles while enabled
        for (int n = 0; n < 300; n++) begin
          cfg_shift = n[0];
          cfg_din   = n[1];
          @(posedge clk);
          #1;
          if (trim != (trim_field ^ 4'b1000) || krum != krum_field)
            trim_stable = 1'b0;
          @(negedge clk);
        end
        cfg_shift = 1'b0;
        cfg_din   = 1'b0;
      end
    join
    check("trim and krum unchanged while enabled and cfg_shift toggles", trim_stable);
    check("no overflow from short pulses", !overflow);

    pulse(1500, 1'b1);
    check("overflow set by a long pulse", overflow);

    // readout ignored while enabled
    for (int n = 0; n < 40; n++) begin
      rd_shift = 1'b1;
      idle(1);
    end
    rd_shift = 1'b0;
    sleep();
    check("trim and krum kept after sleep", trim == (trim_field ^ 4'b1000) && krum == krum_field);

    overflow_before = overflow;
    readout[0][15] = rd_dout;
    rd_shift = 1'b1;
    idle(1);
    overflow_after = overflow;
    rd_shift = 1'b0;
    idle(1);
    check("overflow cleared by the first readout clock", overflow_before && !overflow_after);

    // rest of readout 1
    for (int k = 1; k < 256; k++) begin
      readout[k / 16][15 - k % 16] = rd_dout;
      rd_shift = 1'b1;
      idle(1);
    end
    rd_shift = 1'b0;
    idle(1);
    show_bins("readout 1");
    check("readout 1 matches burst 1 with rd_shift ignored while enabled", readout_matches());

    // burst 2
    clear_expected();
    wake();
    pulse(5, 1'b1);
    pulse(11, 1'b1);
    pulse(12, 1'b1);
    pulse(55, 1'b1);
    pulse(56, 1'b1);
    pulse(342, 1'b1);
    pulse(341, 1'b1);

    // a ToT still running when enable falls
    #2 disc = 1'b1;
    idle(40);
    sleep();
    disc = 1'b0;
    idle(2);

    read_all();
    show_bins("readout 2");
    check("readout 2 shows only burst 2", readout_matches());
    check("ToT below T_0 and ToT cut by sleep dropped", total_count() == 5);

    // cleared by readout
    clear_expected();
    read_all();
    check("readout 3 all zero", readout_matches());

    if (failures > 0)
      $fatal(1, "%0d checks failed", failures);
    $display("all checks passed");
    $finish;
  end

endmodule

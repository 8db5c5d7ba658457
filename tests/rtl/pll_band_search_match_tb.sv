`timescale 1ps/1ps
module pll_band_search_match_tb;

  localparam time PERIOD = 6400;

  // the serial products with the bottom count and the fine preset's product, against the previous
  // revision's single-cycle products
  localparam int EXTRA_CYCLES = 29;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        solo_start = 1'b0;
  logic [7:0]  window = 8'd104;
  logic [15:0] target = 16'd1664;
  logic [7:0]  rail_tolerance = 8'd10;
  logic [7:0]  fine_per_count = 8'd99;
  logic [7:0]  band_lsb = 8'd55;
  logic [7:0]  settle = 8'd8;

  // counts of the three windows of one search, the same for both searches
  logic [15:0] counts [3];

  always #(PERIOD / 2) clk = !clk;

  // search under test and the previous revision, each with a counter of the product's timing
  logic        measure, reference_measure;
  logic [8:0]  measure_window, reference_measure_window;
  logic [6:0]  coarse, reference_coarse;
  logic [23:0] integ, reference_integ;
  logic        done, reference_done, fail, reference_fail;
  logic [15:0] count, reference_count;
  logic        count_done, reference_count_done;
  int          windows, reference_windows;
  logic [8:0]  remaining, reference_remaining;
  logic        busy, reference_busy;

  pll_band_search search (
    .clk (clk), .rst_n (rst_n), .start (start || solo_start), .stop (1'b0), .window (window), .target (target),
    .rail_tolerance (rail_tolerance), .fine_per_count (fine_per_count), .band_lsb (band_lsb),
    .settle (settle), .count (count), .count_done (count_done), .measure (measure),
    .measure_window (measure_window), .coarse (coarse), .integ (integ), .done (done), .fail (fail),
    .busy ()
  );

  pll_band_search_reference reference (
    .clk (clk), .rst_n (rst_n), .start (start), .window (window), .target (target),
    .rail_tolerance (rail_tolerance), .fine_per_count (fine_per_count), .band_lsb (band_lsb),
    .settle (settle), .count (reference_count), .count_done (reference_count_done),
    .measure (reference_measure), .measure_window (reference_measure_window),
    .coarse (reference_coarse), .integ (reference_integ), .done (reference_done),
    .fail (reference_fail)
  );

  // a restart drops the window in flight, as the counter does at the next measure
  bit restart = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_done <= 1'b0;
      busy       <= 1'b0;
      remaining  <= '0;
    end else begin
      count_done <= 1'b0;
      if (restart) begin
        busy <= 1'b0;
      end else if (measure) begin
        remaining <= measure_window;
        busy      <= 1'b1;
      end else if (busy) begin
        if (remaining <= 9'd1) begin
          count      <= counts[windows];
          count_done <= 1'b1;
          busy       <= 1'b0;
        end else begin
          remaining <= remaining - 9'd1;
        end
      end
    end
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_count      <= '0;
      reference_count_done <= 1'b0;
      reference_busy       <= 1'b0;
      reference_remaining  <= '0;
    end else begin
      reference_count_done <= 1'b0;
      if (reference_measure) begin
        reference_remaining <= reference_measure_window;
        reference_busy      <= 1'b1;
      end else if (reference_busy) begin
        if (reference_remaining <= 9'd1) begin
          reference_count      <= counts[reference_windows];
          reference_count_done <= 1'b1;
          reference_busy       <= 1'b0;
        end else begin
          reference_remaining <= reference_remaining - 9'd1;
        end
      end
    end
  end

  // bands and windows of each measurement
  logic [6:0]  bands [3], reference_bands [3];
  logic [8:0]  lengths [3], reference_lengths [3];

  always @(posedge clk) begin
    if (measure && windows < 3) begin
      bands[windows]   <= coarse;
      lengths[windows] <= measure_window;
    end
    if (count_done)
      windows <= windows + 1;
    if (reference_measure && reference_windows < 3) begin
      reference_bands[reference_windows]   <= reference_coarse;
      reference_lengths[reference_windows] <= reference_measure_window;
    end
    if (reference_count_done)
      reference_windows <= reference_windows + 1;
  end

  int failures = 0;
  int searches = 0;
  int rail_searches = 0;
  int rail_differences = 0;
  int waits = 0;
  int cal_fails = 0;
  int longer = 0;
  int cycles, reference_cycles;
  int default_cycles, default_reference_cycles;
  bit waited;

  always @(posedge clk)
    if (search.state == search.WAIT)
      waited <= 1'b1;

  task automatic mismatch(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL search %0d: %s (window %0d, settle %0d, target %0d, counts %0d %0d %0d)", searches,
               what, window, settle, target, counts[0], counts[1], counts[2]);
  endtask

  // the previous revision compares the rail error with an unsigned cast, so at a rail the
  // expected outcome is the signed check of the final count against the tolerance
  int restarts = 0;

  // A search under test may first be started alone and started again some cycles later with the
  // previous revision, and must then give the result of a search started once.
  task automatic one_search(input int restart_after = 0);
    bit   search_ended, reference_ended, at_rail, signed_fail;
    int   error;
    searches++;
    if (restart_after > 0) begin
      restarts++;
      windows = 0;
      @(negedge clk) solo_start = 1'b1;
      @(negedge clk) solo_start = 1'b0;
      repeat (restart_after) @(negedge clk);
      restart = 1'b1;
      @(posedge clk);
      #1 restart = 1'b0;
    end
    windows           = 0;
    reference_windows = 0;
    waited            = 1'b0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles           = 1;
    reference_cycles = 1;
    search_ended     = 1'b0;
    reference_ended  = 1'b0;
    while (!(search_ended && reference_ended) && cycles < 4000) begin
      @(negedge clk);
      search_ended    = search_ended || done;
      reference_ended = reference_ended || reference_done;
      if (!search_ended)
        cycles++;
      if (!reference_ended)
        reference_cycles++;
    end
    if (!(search_ended && reference_ended)) begin
      mismatch("no end");
      return;
    end
    waits += waited;
    longer += (cycles > reference_cycles);
    cal_fails += fail;
    if (windows != reference_windows)
      mismatch($sformatf("%0d windows, previous %0d", windows, reference_windows));
    for (int k = 0; k < windows && k < 3; k++)
      if (bands[k] !== reference_bands[k] || lengths[k] !== reference_lengths[k])
        mismatch($sformatf("window %0d on band %0d of %0d cycles, previous band %0d of %0d", k, bands[k],
                           lengths[k], reference_bands[k], reference_lengths[k]));
    if (coarse !== reference_coarse || integ !== reference_integ)
      mismatch($sformatf("coarse %0d integ %h, previous %0d %h", coarse, integ, reference_coarse,
                         reference_integ));
    at_rail = (windows == 3) && counts[2] != 16'd0 && (bands[2] == 7'd0 || bands[2] == 7'd127);
    if (at_rail) begin
      rail_searches++;
      error       = 2 * int'(target) - int'(counts[2]);
      signed_fail = (error > int'(rail_tolerance) || error < -int'(rail_tolerance));
      if (fail !== signed_fail)
        mismatch($sformatf("rail fail %b with error %0d and tolerance %0d", fail, error, rail_tolerance));
      rail_differences += (reference_fail !== signed_fail);
    end else if (fail !== reference_fail) begin
      mismatch($sformatf("fail %b, previous %b", fail, reference_fail));
    end
    if (!waited && cycles > reference_cycles + EXTRA_CYCLES)
      mismatch($sformatf("%0d cycles, previous %0d", cycles, reference_cycles));
  endtask

  function automatic logic [15:0] spread(input int centre, input int width);
    int value;
    value = centre + int'($urandom % (2 * width + 1)) - width;
    return (value < 1) ? 16'd1 : ((value > 65535) ? 16'd65535 : 16'(value));
  endfunction

  // counts of a tuning range around the target, some beyond it, and some arbitrary
  task automatic random_search();
    int kind, top_count, bottom_count;
    kind           = $urandom % 10;
    window         = ($urandom % 8 == 0) ? 8'(1 + $urandom % 30) : 8'(60 + $urandom % 196);
    settle         = ($urandom % 8 == 0) ? 8'($urandom) : 8'($urandom % 16);
    target         = ($urandom % 8 == 0) ? 16'($urandom) : spread(window * 16, window * 4);
    rail_tolerance = $urandom;
    fine_per_count = $urandom;
    band_lsb       = $urandom;
    top_count      = int'(target) + int'($urandom % (int'(target) / 2 + 2));
    bottom_count   = int'(target) - int'($urandom % (int'(target) / 2 + 2));
    if (kind == 0) begin
      counts[0] = $urandom;
      counts[1] = $urandom;
      counts[2] = $urandom;
    end else if (kind == 1) begin
      counts[0] = spread(target / 2, target / 4 + 1);
      counts[1] = spread(target / 3, target / 6 + 1);
      counts[2] = spread(2 * target, 2 * rail_tolerance + 4);
    end else if (kind == 8) begin
      counts[0] = spread(target / 2, target / 4 + 1);
      counts[1] = spread(target / 3, target / 6 + 1);
      counts[2] = spread(2 * target + (($urandom % 2) ? int'(rail_tolerance) : -int'(rail_tolerance)), 1);
    end else if (kind == 2) begin
      counts[0] = spread(top_count, 2);
      counts[1] = spread(top_count, 2);
      counts[2] = spread(2 * target, 600);
    end else if (kind == 3) begin
      counts[0] = ($urandom % 2) ? 16'd0 : spread(top_count, 2);
      counts[1] = ($urandom % 2) ? 16'd0 : spread(bottom_count, 2);
      counts[2] = 16'd0;
    end else begin
      counts[0] = spread(top_count, 2);
      counts[1] = spread(bottom_count, 2);
      counts[2] = spread(2 * target, ($urandom % 2) ? 2 * rail_tolerance + 4 : 300);
    end
    one_search(($urandom % 8 == 0) ? 1 + $urandom % (3 * int'(window) + 40) : 0);
  endtask

  int seed = 3;
  int count_of_searches = 1000;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("searches=%d", count_of_searches));
    void'($urandom(seed));

    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // the product's settings
    counts = '{1900, 1450, 3320};
    one_search();
    default_cycles           = cycles;
    default_reference_cycles = reference_cycles;

    repeat (count_of_searches) random_search();

    $display("default_search_cycles = %0d", default_cycles);
    $display("default_previous_cycles = %0d", default_reference_cycles);
    $display("searches = %0d", searches);
    $display("rail_searches = %0d", rail_searches);
    $display("rail_differences = %0d", rail_differences);
    $display("failed_searches = %0d", cal_fails);
    $display("waited_searches = %0d", waits);
    $display("longer_searches = %0d", longer);
    $display("restarts = %0d", restarts);
    $display("failures = %0d", failures);
    if ((failures) == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule

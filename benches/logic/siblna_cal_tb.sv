`timescale 1ns/1ps

module siblna_cal_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime REPLICA_SETTLE = 200.0;
  localparam int CODE_RESET = 19;
  localparam int CODE_FIRST = 32;
  localparam int DONE_EDGE = 11;
  localparam int DONE_LIMIT = 20;
  localparam int EDGE_LIMIT = 30;
  localparam int HOLD_EDGES = 4;
  localparam int NOISY_ROUNDS = 4;

  typedef enum int {
    NO_RELEASE,
    RELEASE_BEFORE_EDGE,
    RELEASE_AFTER_EDGE
  } edge_release_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       cal_en;
  logic       done;

  siblna_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .cal_en (cal_en),
    .done   (done)
  );

  int            seed = 7;
  int            threshold = 0;
  bit            noisy = 1'b0;
  realtime       enabled_at = 0.0;
  realtime       edge_at = -1.0;
  edge_release_t edge_release = NO_RELEASE;

  int failures = 0;
  int checks = 0;
  int searches = 0;
  int worst_error = 0;
  int worst_cycles = 0;

  real offsets [8];
  int  offset_thresholds [4];

  initial begin
    offsets[0] = -2.0;
    offsets[1] = -0.5;
    offsets[2] = -0.1;
    offsets[3] = -0.001;
    offsets[4] = 0.001;
    offsets[5] = 0.1;
    offsets[6] = 0.5;
    offsets[7] = 2.0;
    for (int pick = 0; pick < 4; pick++)
      offset_thresholds[pick] = pick * 21;
  end

  // CAL_CLK at 10 MHz
  // A release requested for an edge is made in the same instant as the edge, before
  // the flops see it or after them (#0), so both outcomes of that race are taken.
  initial forever begin
    #(PERIOD / 2);
    edge_at = $realtime;
    if (edge_release == RELEASE_BEFORE_EDGE)
      rst_n = 1'b1;
    clk = 1'b1;
    if (edge_release == RELEASE_AFTER_EDGE) begin
      #0;
      rst_n = 1'b1;
    end
    edge_release = NO_RELEASE;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  // replica and comparator
  // The trip point sits half way between threshold and threshold + 1, so the largest
  // code with a decision of 0 is the threshold. Codes within one LSB of the trip point
  // get a random decision when noisy is set, and every decision is random while CAL_EN
  // is low or the replica has been on for less than two cycles.
  function automatic logic coin();
    return $random(seed) & 1;
  endfunction

  always @(posedge cal_en)
    enabled_at = $realtime;

  always @(negedge clk) begin
    if (cal_en !== 1'b1 || $realtime - enabled_at < REPLICA_SETTLE)
      cmp <= coin();
    else if (noisy && (int'(code) == threshold || int'(code) == threshold + 1))
      cmp <= coin();
    else
      cmp <= int'(code) > threshold;
  end

  function automatic int reference(input int trip);
    return trip < 0 ? 0 : trip;
  endfunction

  // checks
  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic expect_reset_values(input string where);
    expect_true(code === CODE_RESET && cal_en === 1'b0 && done === 1'b0,
                $sformatf("%s: code %0d, cal_en %b, done %b in reset", where, code, cal_en, done));
  endtask

  task automatic hold_reset(input int edges, input string label);
    rst_n = 1'b0;
    #1;
    expect_reset_values({label, ", 1 ns after assertion"});
    repeat (edges) begin
      @(posedge clk);
      #1;
      expect_reset_values({label, ", held over an edge"});
    end
  endtask

  // offset from the next rising edge, negative before it
  task automatic release_near_edge(input realtime offset);
    @(posedge clk);
    #(PERIOD + offset);
    rst_n = 1'b1;
  endtask

  task automatic release_with_edge(input edge_release_t order);
    @(negedge clk);
    edge_release = order;
    @(posedge rst_n);
  endtask

  // one search from the release just made
  // Edges are counted from the first at or after the release, and the six decision
  // edges are replayed on a model of the search with the decisions the logic saw.
  task automatic check_search(input string label, input int done_edge_expected);
    int         number;
    int         enable_edge;
    int         done_edge;
    int         decisions;
    int         cycles;
    int         error;
    logic [5:0] model;
    logic [5:0] trial;
    logic [5:0] presented;
    logic [5:0] final_code;
    logic       decision;
    logic       enabled;

    number = (edge_at == $realtime) ? 1 : 0;
    enable_edge = 0;
    done_edge = 0;
    decisions = 0;
    model = CODE_FIRST;
    trial = CODE_FIRST;
    searches++;

    while (decisions < 6 && number < EDGE_LIMIT) begin
      @(posedge clk);
      number++;
      presented = code;
      decision = cmp;
      enabled = cal_en;
      #1;
      if (done === 1'b1 && done_edge == 0)
        done_edge = number;

      if (enable_edge == 0) begin
        if (cal_en === 1'b1) begin
          enable_edge = number;
          expect_true(code === CODE_FIRST && done === 1'b0,
                      $sformatf("%s: code %0d, done %b as CAL_EN rose at edge %0d", label, code, done, number));
        end else begin
          expect_reset_values($sformatf("%s, edge %0d before CAL_EN", label, number));
        end

      end else if (number - enable_edge <= 2) begin
        expect_true(presented === CODE_FIRST && code === CODE_FIRST && cal_en === 1'b1 && done === 1'b0,
                    $sformatf("%s: code %0d, cal_en %b, done %b while the replica settles at edge %0d",
                              label, code, cal_en, done, number));

      end else begin
        decisions++;
        expect_true(enabled === 1'b1 && presented === model,
                    $sformatf("%s: bit %0d decided on code %0d with cal_en %b, expected code %0d",
                              label, 6 - decisions, presented, enabled, model));
        model = (decision ? model & ~trial : model) | (trial >> 1);
        trial = trial >> 1;
        if (decisions < 6)
          expect_true(code === model && cal_en === 1'b1 && done === 1'b0,
                      $sformatf("%s: code %0d, cal_en %b, done %b after bit %0d, expected code %0d",
                                label, code, cal_en, done, 6 - decisions, model));
        else
          expect_true(code === model && cal_en === 1'b0 && done === 1'b1,
                      $sformatf("%s: code %0d, cal_en %b, done %b after the last bit, expected code %0d",
                                label, code, cal_en, done, model));
      end
    end

    expect_true(decisions == 6,
                $sformatf("%s: %0d of 6 decisions in %0d edges", label, decisions, EDGE_LIMIT));
    expect_true(done_edge == done_edge_expected,
                $sformatf("%s: DONE at edge %0d, expected %0d", label, done_edge, done_edge_expected));
    expect_true(done_edge > 0 && done_edge <= DONE_LIMIT,
                $sformatf("%s: DONE at edge %0d, limit %0d", label, done_edge, DONE_LIMIT));
    cycles = done_edge == 0 ? EDGE_LIMIT : done_edge;
    if (cycles > worst_cycles)
      worst_cycles = cycles;

    final_code = code;
    error = $isunknown(final_code) ? 64 : int'(final_code) - reference(threshold);
    error = error < 0 ? -error : error;
    expect_true(error <= 1,
                $sformatf("%s: code %0d, reference %0d", label, final_code, reference(threshold)));
    if (error > worst_error)
      worst_error = error;

    // held until the next reset, whatever the comparator does
    repeat (HOLD_EDGES) begin
      @(posedge clk);
      #1;
      expect_true(code === final_code && cal_en === 1'b0 && done === 1'b1,
                  $sformatf("%s: code %0d, cal_en %b, done %b while held", label, code, cal_en, done));
    end
  endtask

  // runaway guard, far above the longest run
  initial begin
    #10ms;
    $fatal(1, "siblna_cal_tb did not finish");
  end

  initial begin
    #10;
    hold_reset(3, "power-up");

    // every threshold, then every decision 1
    noisy = 1'b0;
    for (int trip = 63; trip >= -1; trip--) begin
      threshold = trip;
      release_near_edge(-70.0);
      check_search($sformatf("threshold %0d", trip), DONE_EDGE);
      hold_reset(1, $sformatf("after threshold %0d", trip));
    end

    // unsure decisions near the trip point
    noisy = 1'b1;
    for (int round = 0; round < NOISY_ROUNDS; round++) begin
      for (int trip = 0; trip < 64; trip++) begin
        threshold = trip;
        release_near_edge(-70.0);
        check_search($sformatf("noisy threshold %0d, round %0d", trip, round), DONE_EDGE);
        hold_reset(1, $sformatf("after noisy threshold %0d", trip));
      end
    end
    noisy = 1'b0;

    // reset released around a rising edge
    // Zero-delay RTL has no metastability: a release inside the first flop's recovery and
    // removal window is simply taken at that edge or at the next one. These cases show
    // that either outcome delays DONE by at most one cycle and that the search still
    // runs every step. The releases in the same instant as the edge force the late
    // outcome, which a metastable first flop could also give.
    foreach (offsets[index]) begin
      foreach (offset_thresholds[pick]) begin
        threshold = offset_thresholds[pick];
        release_near_edge(offsets[index]);
        check_search($sformatf("release %0.3f ns from an edge, threshold %0d", offsets[index], threshold),
                     DONE_EDGE);
        hold_reset(2, "after an offset release");
      end
    end
    foreach (offset_thresholds[pick]) begin
      threshold = offset_thresholds[pick];
      release_with_edge(RELEASE_BEFORE_EDGE);
      check_search($sformatf("release with an edge, seen by it, threshold %0d", threshold), DONE_EDGE);
      hold_reset(2, "after a release with an edge");
      release_with_edge(RELEASE_AFTER_EDGE);
      check_search($sformatf("release with an edge, missed by it, threshold %0d", threshold), DONE_EDGE + 1);
      hold_reset(2, "after a release with an edge");
    end

    // reset asserted part way through, in the synchroniser, the settling and each bit
    for (int stop = 1; stop <= DONE_EDGE + 1; stop++) begin
      for (int late = 0; late <= 20; late += 20) begin
        threshold = (stop * 23 + late) % 64;
        release_near_edge(-70.0);
        repeat (stop) @(posedge clk);
        #(late);
        if (late == 0) begin
          hold_reset(2, $sformatf("reset with edge %0d", stop));
          release_near_edge(-70.0);
        end else begin
          // a 5 ns pulse, shorter than a cycle
          hold_reset(0, $sformatf("reset %0d ns after edge %0d", late, stop));
          #4;
          rst_n = 1'b1;
        end
        check_search($sformatf("search after a reset at edge %0d + %0d ns, threshold %0d", stop, late, threshold),
                     DONE_EDGE);
        hold_reset(1, "after a reset mid-search");
      end
    end

    $display("searches = %0d", searches);
    $display("checks = %0d", checks);
    $display("worst_error_lsb = %0d", worst_error);
    $display("worst_cycles = %0d", worst_cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module siblna_cal_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam int CASES = 3;
  localparam int EDGE_LIMIT = 30;

  // power-up reset level of each copy: high, low from time zero, unknown
  logic [CASES-1:0] rst_n = 3'bx01;
  logic [CASES-1:0] cmp;
  logic [5:0]       code [CASES];
  logic [CASES-1:0] cal_en;
  logic [CASES-1:0] done;
  logic [CASES-1:0] armed = '0;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  int unknowns = 0;
  int samples = 0;
  int finished = 0;

  for (genvar copy = 0; copy < CASES; copy++) begin : copies
    siblna_cal dut (
      .clk    (clk),
      .rst_n  (rst_n[copy]),
      .cmp    (cmp[copy]),
      .code   (code[copy]),
      .cal_en (cal_en[copy]),
      .done   (done[copy])
    );

    // the comparator is unknown while it is off
    always @(negedge clk)
      cmp[copy] <= (cal_en[copy] === 1'b1) ? (code[copy] > 6'd23 + copy) : 1'bx;

    always @(posedge clk)
      if (rst_n[copy] === 1'b0)
        armed[copy] <= 1'b1;

    // every output bit, 1 ps after each clock edge and each output change
    always @(clk, code[copy], cal_en[copy], done[copy]) begin
      #0.001;
      if (armed[copy]) begin
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
          count_unknown(code[copy][bit_index], copy, $sformatf("code[%0d]", bit_index));
        count_unknown(cal_en[copy], copy, "cal_en");
        count_unknown(done[copy], copy, "done");
      end
    end
  end

  task automatic count_unknown(input logic value, input int copy, input string name);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      $display("UNKNOWN copy %0d %s at %0t: %b", copy, name, $realtime, value);
    end
  endtask

  task automatic wait_done(input int copy);
    int edges;
    edges = 0;
    while (done[copy] !== 1'b1 && edges < EDGE_LIMIT) begin
      @(posedge clk);
      edges++;
    end
    if (done[copy] !== 1'b1)
      $display("NOTE copy %0d: DONE not seen within %0d edges", copy, EDGE_LIMIT);
  endtask

  // power-up, then reset asserted mid-search, with an edge and after DONE
  task automatic exercise(input int copy, input realtime assert_at);
    #(assert_at);
    rst_n[copy] = 1'b0;
    repeat (3) @(posedge clk);
    #30 rst_n[copy] = 1'b1;
    wait_done(copy);

    #220 rst_n[copy] = 1'b0;
    #15 rst_n[copy] = 1'b1;
    repeat (7) @(posedge clk);
    #40 rst_n[copy] = 1'b0;
    repeat (2) @(posedge clk);
    #30 rst_n[copy] = 1'b1;
    repeat (9) @(posedge clk);
    rst_n[copy] = 1'b0;
    @(posedge clk);
    #30 rst_n[copy] = 1'b1;
    wait_done(copy);

    repeat (3) @(posedge clk);
    #10 rst_n[copy] = 1'b0;
    repeat (2) @(posedge clk);
    #30 rst_n[copy] = 1'b1;
    wait_done(copy);
    repeat (3) @(posedge clk);

    if (!armed[copy])
      $fatal(1, "copy %0d was never in reset at a clock edge", copy);
    finished++;
  endtask

  initial exercise(0, 330.0);
  initial exercise(1, 0.0);
  initial exercise(2, 130.0);

  initial begin
    #1ms;
    $fatal(1, "siblna_cal_reset_tb did not finish");
  end

  initial begin
    wait (finished == CASES);
    #1;
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

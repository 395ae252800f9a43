`timescale 1ps/1ps
// rtl bench: the sequencer (rtl/seq.sv) driving the behavioural array (rtl/macro_beh.sv), all
// 10 bits. Line 1 is preloaded into the array; after reset and the 4 pre-roll cycles, NLINES
// lines of a seeded pseudo-random pattern are written while the previous ones are read.
// Every DOUT after an edge must equal DIN of 160 edges before (line 1: the preloaded line).
// Plusargs: +duty=45 (high phase in percent), +seed=N, +lines=N. Prints counts as
// "name = number" and the plain closing line.
module rtl_tb;
  localparam int N = 160;
  int duty = 45, seed = 1, nlines = 4;
  int period = 5000;  // ps, 200 MHz
  logic clk = 0, rst_n = 0;
  logic [9:0] din = 0, dout;
  logic [9:0] line [0:15][0:N-1];
  int failures = 0, checked = 0;
  logic [31:0] x;
  function automatic logic [9:0] rnd();   // xorshift32 (Marsaglia), seeded by +seed
    x ^= x << 13; x ^= x >> 17; x ^= x << 5;
    return x[9:0];
  endfunction

  macro_beh dut (.*);

  initial begin
    void'($value$plusargs("duty=%d", duty));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("lines=%d", nlines));
    x = 32'h9e3779b9 ^ seed;
    for (int l = 0; l < nlines + 1; l++)
      for (int k = 0; k < N; k++) line[l][k] = rnd();
    // preload line 0 ("line 1" of the specification) as the array's content
    for (int k = 0; k < N; k++)
      for (int b = 0; b < 10; b++)
        dut.mem[40 * (k / 4) + 4 * b + k % 4] = line[0][k][b];
    forever begin
      clk = 1; #(period * duty / 100);
      clk = 0; #(period - period * duty / 100);
    end
  end

  initial begin : run
    int t, k, l;
    repeat (3) @(posedge clk);
    #100 rst_n = 1;                 // the next edge is the first to sample RST_N high: edge 156
    // edges 156..159 are pre-roll; DIN sampled at edge 160 + k is pixel k of line 1 (index 1 here)
    for (t = 156; t < 160 + N * (nlines + 1); t++) begin
      @(posedge clk);
      #200;                           // after edge t: check DOUT, then set DIN for edge t+1
      if (t >= 160) begin
        k = (t - 160) % N;
        l = (t - 160) / N;            // DOUT now carries pixel k of line l
        checked++;
        if (dout !== line[l][k]) begin
          failures++;
          if (failures < 10) $display("miss at edge %0d: line %0d pixel %0d: dout %h want %h", t, l, k, dout, line[l][k]);
        end
      end
      k = (t + 1 - 160) % N;
      l = (t + 1 - 160) / N;          // DIN sampled at edge t+1 is pixel k of line l+1
      if (t + 1 >= 160 && l < nlines) din = line[l + 1][k];
      else din = rnd();               // pre-roll, and past the last written line: not checked
    end
    $display("duty = %0d", duty);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures + dut.errs_onehot);
    $display("%0d passed, %0d failed", checked - failures, failures + dut.errs_onehot);
    $finish;
  end
endmodule

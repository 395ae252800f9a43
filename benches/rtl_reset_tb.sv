`timescale 1ps/1ps
// rtl reset test: the sequencer (rtl/seq.sv) alone, reset from power-up and again mid-line.
// RST_N is held low for 2 rising edges, the least the architecture allows ("Function and ports").
// From just after the second of them, every output of seq is sampled 1 ps after each clock edge,
// rising and falling, to the end of the run: an output bit that is X or Z at any sample counts
// once for that reset. A write wordline of row i of a half is WSEL[i] AND WEN of the half (the
// wordline driver's function); it counts once for that reset when it is not 0 at a sample before
// edge E4 of the half's first collected row: edge 164 for half E (row 0), 168 for half O (row 1),
// edge 156 being the first to sample RST_N high. DIN and RD are seeded random bits, so that the
// test judges the sequencer's own state and not a floating bus.
// Reset 1 starts from the simulator's X state; reset 2 is asserted after edge 532 (pixel 52 of
// the third line), with both halves running. Plusargs: +duty=45 (high phase in percent), +seed=N.
// Prints counts as "name = number" and the plain closing line.
module rtl_reset_tb;
  int duty = 45, seed = 1;
  int period = 5000;  // ps, 200 MHz
  logic clk = 0, rst_n = 0;
  logic [9:0]  din = 0, rd = 0;
  logic [9:0]  wd, dout;
  logic        pre_n_e, ren_e, sae_e, wen_e, pre_n_o, ren_o, sae_o, wen_o;
  logic [19:0] rsel_e, wsel_e, rsel_o, wsel_o;
  logic [3:0]  rcs_e, wcs_e, rcs_o, wcs_o, wsw_e, wsw_o;
  logic [31:0] x;

  seq dut (.*);

  // all outputs in one vector: 10 + 10 + 2 x (4 + 20 + 20 + 4 + 4) + 4 + 4 = 132 bits
  localparam int NOUT = 132;
  logic [NOUT-1:0] outs;
  assign outs = {wd, dout, pre_n_e, ren_e, sae_e, wen_e, rsel_e, wsel_e, rcs_e, wcs_e,
                 pre_n_o, ren_o, sae_o, wen_o, rsel_o, wsel_o, rcs_o, wcs_o, wsw_e, wsw_o};

  logic [NOUT-1:0] bad_x;     // output bits found X or Z since this reset took
  logic [19:0] bad_wwl_e, bad_wwl_o;  // write wordlines found not off before their first row
  bit  checking = 0;
  int  edge_n = 0;            // number of the last rising edge (156 = first sampling RST_N high)
  int  x_bits = 0, early_wwl = 0, samples = 0;

  function automatic logic [9:0] rnd();   // xorshift32 (Marsaglia), seeded by +seed
    x ^= x << 13; x ^= x >> 17; x ^= x << 5;
    return x[9:0];
  endfunction

  task automatic sample();
    samples++;
    for (int i = 0; i < NOUT; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad_x[i] = 1'b1;
    for (int i = 0; i < 20; i++) begin
      if (edge_n < 164 && (wsel_e[i] & wen_e) !== 1'b0) bad_wwl_e[i] = 1'b1;
      if (edge_n < 168 && (wsel_o[i] & wen_o) !== 1'b0) bad_wwl_o[i] = 1'b1;
    end
  endtask

  task automatic close_reset();
    x_bits += $countones(bad_x);
    early_wwl += $countones(bad_wwl_e) + $countones(bad_wwl_o);
    for (int i = 0; i < NOUT; i++) if (bad_x[i]) $display("unknown output bit %0d after reset", i);
    for (int i = 0; i < 20; i++) begin
      if (bad_wwl_e[i]) $display("half E write wordline %0d on before row 0 was collected", i);
      if (bad_wwl_o[i]) $display("half O write wordline %0d on before row 1 was collected", i);
    end
  endtask

  initial begin
    void'($value$plusargs("duty=%d", duty));
    void'($value$plusargs("seed=%d", seed));
    x = 32'h9e3779b9 ^ seed;
    #1000;
    forever begin
      clk = 1; #(period * duty / 100);
      clk = 0; #(period - period * duty / 100);
    end
  end

  // samples 1 ps after each edge, once the reset has taken
  always @(posedge clk) begin
    edge_n++;
    #1 if (checking) sample();
  end
  always @(negedge clk) #1 if (checking) sample();

  // new inputs after each edge (not at it), as a register upstream would
  always @(posedge clk) begin
    #300;
    din = rnd();
    rd = rnd();
  end

  task automatic do_reset(input int run_edges);
    rst_n = 0;
    bad_x = '0; bad_wwl_e = '0; bad_wwl_o = '0;
    checking = 0;
    @(posedge clk);
    @(posedge clk);                 // the second edge with RST_N low: the reset has taken
    #1 checking = 1;
    edge_n = 155;                   // the edge just passed counts as 155; the next samples RST_N
    #99 rst_n = 1;                  // high and is edge 156
    repeat (run_edges) @(posedge clk);
    #2 close_reset();
  endtask

  initial begin : run
    rst_n = 0;
    do_reset(377);                  // edges 156..532
    do_reset(200);                  // edges 156..355: past both halves' first writes
    $display("duty = %0d", duty);
    $display("samples = %0d", samples);
    $display("reset_x_bits = %0d", x_bits);
    $display("early_wwl = %0d", early_wwl);
    $display("reset_unknowns = %0d", x_bits + early_wwl);
    $display("%0d resets, %0d unknown", 2, x_bits + early_wwl);
    $finish;
  end
endmodule

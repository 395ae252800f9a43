`timescale 1ps/1ps
// Behavioural model of the poplar-line macro around the real sequencer (rtl/seq.sv): the
// 40 x 40 gain-cell array, a transparent data latch on each write bitline (WCS high), a sense
// latch per column that samples the selected row when SAE rises, and the tri-state RD bus.
// Physical column c = 4*b + w (bit b, word w); row 2*i is half E's ring row i, 2*i+1 half O's.
// Used by the rtl bench; not synthesised.
module macro_beh (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] din,
    output logic [9:0] dout
);
  logic [9:0]  wd, rd;
  logic        pre_n_e, ren_e, sae_e, wen_e, pre_n_o, ren_o, sae_o, wen_o;
  logic [19:0] rsel_e, wsel_e, rsel_o, wsel_o;
  logic [3:0]  rcs_e, wcs_e, rcs_o, wcs_o, wsw_e, wsw_o;

  seq u_seq (.*);

  logic mem   [0:1599];        // row * 40 + column (flat: one index)
  logic dl    [0:1][0:39];    // data latch of each write bitline, per half
  logic q     [0:1][0:39];    // sense output latch, per half
  int   errs_onehot = 0;      // cycles in which a select or RD driver was not one-hot

  // data latches: transparent while WCS[w] of the half is high
  always_latch begin
    for (int c = 0; c < 40; c++) begin
      if (wcs_e[c % 4]) dl[0][c] = wd[c / 4];
      if (wcs_o[c % 4]) dl[1][c] = wd[c / 4];
    end
  end

  function automatic int onehot_index(input logic [19:0] v);
    int n, idx;
    n = 0;
    idx = -1;
    for (int i = 0; i < 20; i++) if (v[i]) begin n++; idx = i; end
    return (n == 1) ? idx : -1;
  endfunction

  // sense: the selected row is read when SAE rises with the read wordline on and the
  // precharge off (PRE_N high); anything else counts as an error
  always @(posedge sae_e) begin
    int i;
    i = onehot_index(rsel_e);
    if (i < 0 || !ren_e || !pre_n_e) errs_onehot++;
    else for (int c = 0; c < 40; c++) q[0][c] = mem[80*i + c];
  end
  always @(posedge sae_o) begin
    int i;
    i = onehot_index(rsel_o);
    if (i < 0 || !ren_o || !pre_n_o) errs_onehot++;
    else for (int c = 0; c < 40; c++) q[1][c] = mem[80*i + 40 + c];
  end

  // write wordline: the latched row is written while WEN is high (last value wins at its fall);
  // only a real 1 -> 0 fall writes (not the X -> 0 of power-up)
  logic wen_was_e = 0, wen_was_o = 0;
  always @(posedge wen_e) wen_was_e = (wen_e === 1'b1);
  always @(posedge wen_o) wen_was_o = (wen_o === 1'b1);
  always @(negedge wen_e) if (wen_was_e) begin
    int i;
    wen_was_e = 0;
    i = onehot_index(wsel_e);
    if (i < 0) errs_onehot++;
    else for (int c = 0; c < 40; c++) mem[80*i + c] = dl[0][c];
  end
  always @(negedge wen_o) if (wen_was_o) begin
    int i;
    wen_was_o = 0;
    i = onehot_index(wsel_o);
    if (i < 0) errs_onehot++;
    else for (int c = 0; c < 40; c++) mem[80*i + 40 + c] = dl[1][c];
  end

  // RD[b]: exactly one of the 8 drivers of the bit is enabled, else X
  always_comb begin
    for (int b = 0; b < 10; b++) begin
      int n;
      logic v;
      n = 0;
      v = 1'bx;
      for (int w = 0; w < 4; w++) begin
        if (rcs_e[w]) begin n++; v = q[0][4*b+w]; end
        if (rcs_o[w]) begin n++; v = q[1][4*b+w]; end
      end
      rd[b] = (n == 1) ? v : 1'bx;
    end
  end
endmodule

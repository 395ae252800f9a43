`timescale 1ps/1ps
// poplar-line sequencer: word ring, two row rings, input and output registers, and the timing
// pulses of each half (architecture.md, "Schedule"). Synthesisable SystemVerilog.
//
// Phase: ph is the pixel index mod 8 of the cycle that follows the last rising edge. Half E
// collects pixels with ph 0..3 (even rows), half O pixels with ph 4..7 (odd rows); a half's
// cycle c is (ph - offset) mod 8, offset 0 for E and 4 for O. Per half, with c counted from the
// edge E0 on which the row's first pixel is sampled:
//   RCS[w]   high in cycle (w-1) mod 8          (RD carries old word w; DOUT samples it at Ew)
//   WCS[w] = WSEL[w] & CLK, high phase of cycle w (WSEL from a falling-edge flop)
//   PRE_N high and REN high in cycles 4..5        (precharge off, read wordline on: E4..E6;
//                                                 PRE_N is low, precharging, at all other times)
//   SAE      high in cycle 5                      (E5..E6: 5 ns of discharge at 200 MHz)
//   WEN      high in cycles 4..6                  (write wordline: E4..E7)
//   row ring one-hot, advanced at E0; write select = the ring (the row just collected),
//   read select = the ring rotated by one (the half's next row).
// Every output but WCS comes straight from a rising-edge flop; nothing is decoded after a flop.
//
// Start-up: RST_N is synchronous. The first rising edge that samples RST_N high is edge 156 of a
// virtual previous line, so reset loads the state that follows edge 155 (ph = 3, ring E at its
// row 19, ring O at its row 18, both halves precharging). Half E reads row 0 in the 4 pre-roll
// cycles; pixel 0 is sampled on the 5th edge. A half's write wordline stays off until the half
// has collected a real row since reset (row 0 for E, row 1 for O).
module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  din,
    input  logic [9:0]  rd,
    output logic [9:0]  wd,
    output logic [9:0]  dout,
    output logic        pre_n_e, ren_e, sae_e, wen_e,
    output logic [19:0] rsel_e, wsel_e,
    output logic [3:0]  rcs_e, wcs_e,
    output logic        pre_n_o, ren_o, sae_o, wen_o,
    output logic [19:0] rsel_o, wsel_o,
    output logic [3:0]  rcs_o, wcs_o,
    // the falling-edge word selects themselves, for a bench that makes WCS from CLK in transistors
    output logic [3:0]  wsw_e, wsw_o
);
  logic [7:0]  ph;          // one-hot phase ring (the "word ring" of both halves)
  logic [7:0]  ph_next;
  logic [19:0] ring_e, ring_o;
  logic        live;        // a real pixel has been sampled since reset
  logic        col_e, col_o; // the half has collected a real row since reset
  logic [3:0]  wsel_w_e, wsel_w_o;  // falling-edge word selects

  assign ph_next = {ph[6:0], ph[7]};

  // cycle c of a half in the next cycle: E uses ph_next directly, O the ring rotated by 4
  logic [7:0] cn_e, cn_o;
  assign cn_e = ph_next;
  assign cn_o = {ph_next[3:0], ph_next[7:4]};

  always_ff @(posedge clk) begin
    wd   <= din;
    dout <= rd;
    if (!rst_n) begin
      ph      <= 8'b0000_1000;          // state after edge 155: ph = 3
      live    <= 1'b0;
      pre_n_e <= 1'b0; ren_e <= 1'b0; sae_e <= 1'b0; wen_e <= 1'b0; rcs_e <= 4'b0;
      pre_n_o <= 1'b0; ren_o <= 1'b0; sae_o <= 1'b0; wen_o <= 1'b0; rcs_o <= 4'b0;
    end else begin
      ph   <= ph_next;
      live <= live | ph_next[0];
      // half E
      pre_n_e <=  cn_e[4] | cn_e[5];
      ren_e   <=  cn_e[4] | cn_e[5];
      sae_e   <=  cn_e[5];
      wen_e   <= (cn_e[4] | cn_e[5] | cn_e[6]) & col_e;
      rcs_e   <= {cn_e[2], cn_e[1], cn_e[0], cn_e[7]};
      // half O
      pre_n_o <=  cn_o[4] | cn_o[5];
      ren_o   <=  cn_o[4] | cn_o[5];
      sae_o   <=  cn_o[5];
      wen_o   <= (cn_o[4] | cn_o[5] | cn_o[6]) & col_o;
      rcs_o   <= {cn_o[2], cn_o[1], cn_o[0], cn_o[7]};
    end
  end

  // Row rings: clocked only at their half's E0 (and in reset) through a clock gate: the
  // enable is latched while CLK is low, so the gated clock is a whole high phase or none.
  // Synthesis takes the kit's integrated gate (ORFS's OPENROAD_CLKGATE, sky130_fd_sc_hd__dlclkp:
  // latch and AND on one clock pin); simulation the same latch and AND.
  logic en_e, en_o, gclk_e, gclk_o;
  assign en_e = cn_e[0] | ~rst_n;
  assign en_o = cn_o[0] | ~rst_n;
`ifdef SYNTHESIS
  OPENROAD_CLKGATE u_cg_e (.CK(clk), .E(en_e), .GCK(gclk_e));
  OPENROAD_CLKGATE u_cg_o (.CK(clk), .E(en_o), .GCK(gclk_o));
`else
  logic enl_e, enl_o;
  always_latch begin
    if (!clk) begin
      enl_e = en_e;
      enl_o = en_o;
    end
  end
  assign gclk_e = clk & enl_e;
  assign gclk_o = clk & enl_o;
`endif

  always_ff @(posedge gclk_e) begin
    if (!rst_n) begin
      ring_e <= 20'h80000;              // E: virtual row 38 (ring row 19): reads row 0 first
      col_e  <= 1'b0;
    end else begin
      ring_e <= {ring_e[18:0], ring_e[19]};
      if (live || ph_next[0]) col_e <= 1'b1;
    end
  end
  always_ff @(posedge gclk_o) begin
    if (!rst_n) begin
      ring_o <= 20'h40000;              // O: advances to virtual row 39 at edge 156
      col_o  <= 1'b0;
    end else begin
      ring_o <= {ring_o[18:0], ring_o[19]};
      if (live) col_o <= 1'b1;
    end
  end

  // Row selects: flops of the ring themselves (one-hot), stable from E0 to the next E0.
  assign wsel_e = ring_e;
  assign rsel_e = {ring_e[18:0], ring_e[19]};
  assign wsel_o = ring_o;
  assign rsel_o = {ring_o[18:0], ring_o[19]};

  // Word selects for the data latches: a falling-edge flop takes, in the low phase of cycle
  // w-1, whether the next cycle is word w; ANDed with CLK it is high in the high phase of cycle w
  // only, and stable throughout it.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      wsel_w_e <= 4'b0;
      wsel_w_o <= 4'b0;
    end else begin
      wsel_w_e <= {cn_e[3], cn_e[2], cn_e[1], cn_e[0]};
      wsel_w_o <= {cn_o[3], cn_o[2], cn_o[1], cn_o[0]};
    end
  end
  assign wsw_e = wsel_w_e;
  assign wsw_o = wsel_w_o;
  assign wcs_e = wsel_w_e & {4{clk}};
  assign wcs_o = wsel_w_o & {4{clk}};
endmodule

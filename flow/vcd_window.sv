`timescale 1ps/1ps
// VCD window for the sequencer's power: the rtl bench (benches/rtl_tb.sv) around the routed
// netlist, dumped from edge 160 (pixel 0 of line 1) to edge 200: the power bench's 40 measured
// cycles of random data. A second top beside rtl_tb; +vcd=FILE turns it on (flow/flow.py).
module vcd_window;
  string path;
  initial begin
    if ($value$plusargs("vcd=%s", path)) begin
      @(posedge rtl_tb.rst_n);
      repeat (5) @(posedge rtl_tb.clk);   // edge 156 is the first after the release
      $dumpfile(path);
      $dumpvars(0, rtl_tb.dut.u_seq);
      repeat (40) @(posedge rtl_tb.clk);  // edge 200
      $dumpflush;
      $finish;
    end
  end
endmodule

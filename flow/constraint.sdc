# Sequencer constraints: 200 MHz, 45 % high phase, the macro's port budgets
# Times in ns, loads in pF (sky130_fd_sc_hd Liberty units). Every budget counts
# from the CLK port, as the macro's bridges and flow/seq_timing.spice do; each
# is derived from the schedule (architecture.md) and the macro's benches.

# clock: 5 ns, high phase 2.25 ns (the macro's duty; WSW's falling-edge flop
# gets the 2.25 ns half cycle from the rising-edge phase ring)
create_clock -name clk -period 5.0 -waveform {0 2.25} [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]

# WCS: the data latches' gate, WSW AND CLK inside the sequencer, a clock
# forwarded to the array on each wcs port (its latency is the tree's and the
# AND's); WD is judged against its falling edge
foreach h {e o} {
  foreach w {0 1 2 3} {
    create_generated_clock -name wcs_${h}${w} -source [get_ports clk] -combinational \
      [get_ports "wcs_${h}\[$w\]"]
  }
}
set_clock_uncertainty 0.05 [get_clocks wcs_*]

# derates: 5 % early and late, cells and nets (signoff help closing)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and slews at the ports: the chip's and the array's buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_transition 0.05 [get_ports clk]

# loads (pF): gate plus about 100 um of wire at 0.15 fF/um to the periphery
#   ctl_buf input (2/1 um, about 4 fF): WD, PRE_N, SAE, RCS, WCS
#   wl_driver SEL (1/2 um, about 4 fF): RSEL, WSEL, WSW
#   20 wl_driver EN inputs and 60 um along them: REN, WEN
#   DOUT: a chip flop and its wire
set_load 0.020 [get_ports {wd[*] dout[*] pre_n_* sae_* rcs_*[*] wcs_*[*] rsel_*[*] wsel_*[*] wsw_*[*]}]
set_load 0.110 [get_ports {ren_* wen_*}]

# inputs, against the CLK port (the macro's datasheet times its pins)
#   DIN: the chip's flop and wire, 40 % of the period; at least 0.1 ns
#   (a chip flop's clock-to-out at ff)
set_input_delay -clock clk -max 2.0 [get_ports {din[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {din[*]}]
#   RST_N: the chip's reset synchroniser beside the macro, 20 % of the
#   period: its release also reaches the falling-edge WSW flops half a cycle on
set_input_delay -clock clk -max 1.0 [get_ports {rst_n}]
set_input_delay -clock clk -min 0.1 [get_ports {rst_n}]
#   RD: settled 1.0 ns before the edge (the rd_setup row); moves at the
#   earliest when RCS does: from an RCS flop's clock pin (this tree's latency
#   at each corner), 0.2 ns for its clock-to-out and the tri-state driver at ff
set_input_delay -clock clk -max 4.0 [get_ports {rd[*]}]
set rcs_clk [lindex [get_pins -of_objects [get_cells -hierarchical {rcs_e*}] -filter "name == CLK"] 0]
set_input_delay -clock clk -min 0.2 -reference_pin $rcs_clk [get_ports {rd[*]}]

# outputs, against the CLK port; each may move right after its edge (min 0)
#   WD: settled in the data latch before WCS falls. The macro at ss (WD 0.95 ns
#   after the edge, WCS from the port CLK) left latch_slack 0.894 ns: WD's path
#   to the latch settled exceeds WCS's by 2.25 - 0.95 - 0.894 = 0.41 ns, so WD
#   leads each WCS's fall at the ports by 0.5 ns; and holds 0.2 ns past it
#   (the next word's WD comes half a cycle later)
foreach c [get_clocks wcs_*] {
  set_output_delay -clock $c -clock_fall -max 0.5 -add_delay [get_ports {wd[*]}]
  set_output_delay -clock $c -clock_fall -min -0.2 -add_delay [get_ports {wd[*]}]
}
#   RCS: RD settled 1.0 ns before the next edge (input delay above) after
#   RCS's buffer, the tri-state driver and RD (the macro at ss: 5 - 0.95 - 3.14
#   (rd_setup) = 0.91 ns): within 3.0 ns of the edge. PRE_N, REN, SAE and WEN
#   likewise: read and write count from their common edges, so the discharge
#   (SAE against REN) and the wordline against precharge keep their cycles
set seq_pulse [get_ports {pre_n_* ren_* sae_* wen_* rcs_*[*]}]
set_output_delay -clock clk -max 2.0 $seq_pulse
set_output_delay -clock clk -min 0.0 $seq_pulse
#   RSEL, WSEL: change at E0, read from E4 (REN, WEN); within the cycle, 1 ns
#   before E1
set_output_delay -clock clk -max 1.0 [get_ports {rsel_*[*] wsel_*[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {rsel_*[*] wsel_*[*]}]
#   WSW from the falling-edge flop: where a bench gates it with the port CLK
#   (wl_driver's SEL against EN), settled 0.1 ns before CLK rises, as at the
#   sequencer's own gate, and not before CLK's fall
set_output_delay -clock clk -max 0.1 [get_ports {wsw_*[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports {wsw_*[*]}]
#   DOUT: the chip's flop takes it; 40 % of the period for the chip's wire
set_output_delay -clock clk -max 2.0 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]

#   WCS: each port is its generated clock's source; the data path from the
#   WSW flop through the AND is the gate's clock-gating check below, so the
#   port itself is no data endpoint
set_false_path -to [get_ports {wcs_*[*]}]

# the gate behind a WCS port: back from the port through one-input cells to
# the AND; its clock pin the one whose chain of one-input cells reaches CLK
proc back_to_gate { pin } {
  while { 1 } {
    set net [get_nets -of_objects $pin]
    set drv [get_pins -of_objects $net -filter "direction == output"]
    if { [llength $drv] != 1 } { return "" }
    set cell [get_cells -of_objects $drv]
    set ins [get_pins -of_objects $cell -filter "direction == input"]
    if { [llength $ins] != 1 } { return $cell }
    set pin $ins
  }
}
proc reaches_clk { pin } {
  while { 1 } {
    set net [get_nets -of_objects $pin]
    if { [llength [get_ports -quiet [get_full_name $net]]] } { return [expr {[get_full_name $net] == "clk"}] }
    set drv [get_pins -of_objects $net -filter "direction == output"]
    if { [llength $drv] != 1 } { return 0 }
    set ins [get_pins -of_objects [get_cells -of_objects $drv] -filter "direction == input"]
    if { [llength $ins] != 1 } { return 0 }
    set pin $ins
  }
}
proc gate_pins { cell } {
  set en ""; set ck ""
  foreach p [get_pins -of_objects $cell -filter "direction == input"] {
    if { [reaches_clk $p] } { set ck $p } else { set en $p }
  }
  return [list $en $ck]
}
proc wcs_gates { } {
  set gates {}
  foreach port [get_ports {wcs_*}] {
    set net [get_nets [get_full_name $port]]
    set drv [get_pins -of_objects $net -filter "direction == output"]
    set ins [get_pins -of_objects [get_cells -of_objects $drv] -filter "direction == input"]
    set cell [expr {[llength $ins] == 1 ? [back_to_gate [lindex $ins 0]] : [get_cells -of_objects $drv]}]
    lassign [gate_pins $cell] en ck
    if { $en == "" || $ck == "" } { error "no gate found behind [get_full_name $port]" }
    lappend gates [list [get_full_name $port] $en $ck]
  }
  return $gates
}
# the AND of WSW and CLK behind each WCS port (OpenSTA infers no gating check
# where a gate drives only a port): WSW settled 0.1 ns before CLK rises at the
# gate, held 0.1 ns after CLK falls there
foreach g [wcs_gates] {
  lassign $g port en ck
  set_data_check -rise_from $ck -to $en -setup 0.1
  set_data_check -fall_from $ck -to $en -hold 0.1
  # a data check pairs same edges: WSW, launched on CLK's fall, against the
  # next rise for setup and that same fall for hold
  set_multicycle_path -setup 1 -to $en
  set_multicycle_path -hold -1 -to $en
}

# Sequencer constraints: 200 MHz, 45 % high phase, the macro's port budgets
# Times in ns, loads in pF (sky130_fd_sc_hd Liberty units).

# clock: 5 ns, high phase 2.25 ns (the macro's duty; WSW's falling-edge flop
# gets the 2.25 ns half cycle from the rising-edge phase ring)
create_clock -name clk -period 5.0 -waveform {0 2.25} [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]

# derates: 5 % early and late, cells and nets (signoff help closing)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and slews at the ports: the chip's and the array's buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_transition 0.05 [get_ports clk]

# loads (pF): gate plus about 100 um of wire at 0.15 fF/um to the periphery
#   ctl_buf input (2/1 um, about 4 fF): WD, PRE_N, SAE, RCS
#   wl_driver SEL (1/2 um, about 4 fF): RSEL, WSEL, WSW
#   20 wl_driver EN inputs and 60 um along them: REN, WEN
#   DOUT: a chip flop and its wire
set_load 0.020 [get_ports {wd[*] dout[*] pre_n_* sae_* rcs_*[*] rsel_*[*] wsel_*[*] wsw_*[*]}]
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
#   earliest 0.3 ns after it (RCS's flop and the tri-state driver at ff)
set_input_delay -clock clk -max 4.0 [get_ports {rd[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {rd[*]}]

# outputs, against the CLK port: each leaves its edge within 0.95 ns, the
# clock-to-out the macro and column benches assume (architecture, Schedule:
# WD's at ss); they may move right after the edge (min 0)
set seq_out [get_ports {wd[*] pre_n_* ren_* sae_* wen_* rsel_*[*] wsel_*[*] rcs_*[*]}]
set_output_delay -clock clk -max 4.05 $seq_out
set_output_delay -clock clk -min 0.0 $seq_out
#   WSW from the falling-edge flop: 0.95 ns after the falling edge
set_output_delay -clock clk -clock_fall -max 4.05 [get_ports {wsw_*[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {wsw_*[*]}]
#   DOUT: the chip's flop takes it; 40 % of the period for the chip's wire
set_output_delay -clock clk -max 2.0 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# WCS: not connected in the macro, which gates WSW with CLK in transistors
# (wl_driver, cells/levels/macro.py and power.py); the rtl bench alone reads it
set_false_path -to [get_ports {wcs_*[*]}]

# Sequencer flow: ORFS configuration for rtl/seq.sv on sky130hd
# Read by flow/flow.py (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN);
# FLOW_SRC is this folder, set by flow.py.
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SRC)/../rtl/seq.sv
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the row rings' clock gates: the platform's OPENROAD_CLKGATE as sky130_fd_sc_hd__dlclkp_1
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# slow and fast corners (signoff help closing): ends of the macro's range
# slow: ss, 1.60 V, -40 C (the macro's ss is 1.62 V, -20 C; cold is slower at low supply)
# fast: ff, 1.95 V, -40 C (the macro's ff is 1.98 V; cold is the faster end for hold)
LIBREF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBREF)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBREF)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: about 320 cells
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair: hold margin at the fast corner, against sign-off's one corner a session
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# antennas: repair after global and detailed route
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

export OR_SEED   = 7
export NUM_CORES = 2


# clock tree: clkbuf_2 and clkbuf_4 in clusters of up to 30 sinks, no dummy
# loads, no delay buffers that balance the gated rings against the rest
# (clkbuf_16 and the dummies took 0.85 of the sequencer's 2.15 mW at tt;
# notes/97-sequencer-power.md)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -dont_use_dummy_load -no_insertion_delay -sink_clustering_size 30 -sink_clustering_max_diameter 100

# port buffers: buf_1 (buffer_ports' own pick, clkdlybuf4s15_1, took 0.14 mW at tt)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

poplar-line model: the gain cell's device tables
* One gc3t (cells/gc3t.spice with its storage node SN as a port, gc3t_sn; benches write
* it from the cell's own file) at the run's supply and temperature, every port a source. Each
* table is written with wrdata into the run folder.
* 1. read stack MS + MR: current into RBL against SN, RBL and RWL (RWL near 0: an unread
*    cell's leakage; near VDD: the read current; a gate shift of MR is an RWL shift)
* 2. write device MW, WWL and RWL low: current out of SN into WBL against SN and WWL (a gate
*    shift of MW is a WWL shift), WBL at 0 (a one's droop) and at VDD (a zero's rise)
* The cells of model/cell_write.sp are another deck: beside them each sweep point costs about
* twelve times as much (their storage nodes float at DC).
VDD VDD 0 {vdd}
Vwwl WWL 0 0
Vwbl WBL 0 0
Vrwl RWL 0 0
Vrbl RBL 0 {vdd}
Vsn SN 0 0
Xc WWL WBL RWL RBL 0 SN gc3t_sn
.csparam vdd_v={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vd = vdd_v
* 1. read stack: RBL inner, SN outer, one sweep per RWL level
STACK_SWEEPS
* 2. write device: SN inner, WWL outer
alter Vrwl dc = 0
alter Vrbl dc = $&vd
alter Vwbl dc = 0
dc Vsn 0 VDDP 0.05 Vwwl -0.25 0.25 0.05
let imw = -i(Vsn)
wrdata mw_wbl0.txt imw
alter Vwbl dc = $&vd
dc Vsn 0 VDDP 0.05 Vwwl -0.25 0.25 0.05
let imw = -i(Vsn)
wrdata mw_wbl1.txt imw
.endc
.end

poplar-line model: the gain cell's device tables, storage capacitance, write level and read lift
* One gc3t (cells/gc3t.spice with its storage node SN as a port, gc3t_sn; benches write
* it from the cell's own file) at the run's supply and temperature. Each table is written
* with wrdata into the run folder, the scalars are echoed "name = value".
* 1. read stack MS + MR: current into RBL against SN, RBL and RWL (RWL near 0: an unread
*    cell's leakage; near VDD: the read current; a gate shift of MR is an RWL shift)
* 2. write device MW, WWL and RWL low: current out of SN into WBL against SN and WWL (a gate
*    shift of MW is a WWL shift), WBL at 0 (a one's droop) and at VDD (a zero's rise)
* 3. SN's capacitance in the hold (WWL, RWL low, RBL precharged): a 10 ns ramp of SN
* 4. the write: six cells, a one and a zero at MW gate shifts -dvw, 0, +dvw, written for
*    3 cycles through WWL (edges of the wordline's far end), WBL turned opposite one cycle
*    after WWL falls, then RWL rises with RBL at VDD: SN after WWL falls, after WBL turns,
*    and after RWL's rise
.param dvw=0.066
.param tp=5n
.param twr={3*tp}
.param tww=0.25n
.param trw=0.16n
VDD VDD 0 {vdd}
* 1, 2, 3: one cell, every port a source
Vwwl WWL 0 0
Vwbl WBL 0 0
Vrwl RWL 0 0
Vrbl RBL 0 {vdd}
Vsn SN 0 0
Xc WWL WBL RWL RBL 0 SN gc3t_sn
* 3: SN ramped 0 to VDD in 10 ns from 1 ns
Vsnk SNK 0 pwl(0 0 1n 0 11n {vdd})
Xk 0 0 0 VDD 0 SNK gc3t_sn
* 4: the write; WWLm, WWLp: MW's gate at -dvw and +dvw
Vw WW 0 pwl(0 0 1n 0 {1n+tww} {vdd} {1n+twr} {vdd} {1n+twr+tww} 0)
Vwm WWM WW {dvw}
Vwp WWP WW {-dvw}
.param tb={1n+twr+tww+tp}
Vb1 B1 0 pwl(0 {vdd} {tb} {vdd} {tb+50p} 0)
Vb0 B0 0 pwl(0 0 {tb} 0 {tb+50p} {vdd})
.param tr={tb+2*tp}
.csparam t_w={1n+twr+tww+1n}
.csparam t_h={tr-50p}
.csparam t_r={tr+trw+1n}
.csparam t_stop={tr+2*tp}
.csparam vdd_v={vdd}
Vr RW 0 pwl(0 0 {tr} 0 {tr+trw} {vdd})
X1n WW B1 RW VDD 0 S1N gc3t_sn
X1m WWM B1 RW VDD 0 S1M gc3t_sn
X1p WWP B1 RW VDD 0 S1P gc3t_sn
X0n WW B0 RW VDD 0 S0N gc3t_sn
X0m WWM B0 RW VDD 0 S0M gc3t_sn
X0p WWP B0 RW VDD 0 S0P gc3t_sn
.ic v(S1N)=0 v(S1M)=0 v(S1P)=0 v(S0N)={vdd} v(S0M)={vdd} v(S0P)={vdd}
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
* 3 and 4: one transient; C = -i / slope over the ramp
tran 10p $&t_stop 0 20p
let slope = vdd_v / 10n
let csn = -i(Vsnk) / slope
let vsn = v(SNK)
wrdata csn.txt vsn csn
meas tran w1n find v(S1N) at=$&t_w
meas tran w1m find v(S1M) at=$&t_w
meas tran w1p find v(S1P) at=$&t_w
meas tran w0n find v(S0N) at=$&t_w
meas tran w0m find v(S0M) at=$&t_w
meas tran w0p find v(S0P) at=$&t_w
meas tran h1n find v(S1N) at=$&t_h
meas tran h1m find v(S1M) at=$&t_h
meas tran h1p find v(S1P) at=$&t_h
meas tran h0n find v(S0N) at=$&t_h
meas tran h0m find v(S0M) at=$&t_h
meas tran h0p find v(S0P) at=$&t_h
meas tran r1n find v(S1N) at=$&t_r
meas tran r0n find v(S0N) at=$&t_r
echo "write1_v = $&w1n"
echo "write1_m_v = $&w1m"
echo "write1_p_v = $&w1p"
echo "write0_v = $&w0n"
echo "write0_m_v = $&w0m"
echo "write0_p_v = $&w0p"
echo "turn1_v = $&h1n"
echo "turn1_m_v = $&h1m"
echo "turn1_p_v = $&h1p"
echo "turn0_v = $&h0n"
echo "turn0_m_v = $&h0m"
echo "turn0_p_v = $&h0p"
echo "read1_v = $&r1n"
echo "read0_v = $&r0n"
.endc
.end

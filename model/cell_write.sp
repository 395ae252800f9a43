poplar-line model: the gain cell's storage capacitance, write level and read lift
* gc3t cells (cells/gc3t.spice with its storage node SN as a port, gc3t_sn) at the run's supply
* and temperature; the scalars are echoed "name = value", SN's ramp written with wrdata.
* 3. SN's capacitance in the hold (WWL, RWL low, RBL precharged): a 10 ns ramp of SN
* 4. the write: six cells, a one and a zero at MW gate shifts -dvw, 0, +dvw, written for
*    3 cycles through WWL (edges of the wordline's far end), WBL turned opposite one cycle
*    after WWL falls, then RWL rises with RBL at VDD, and RBL is then pulled to 0 V: SN after
*    WWL falls, after WBL turns, after RWL's rise, and with RBL at 0 V
.param dvw=0.066
.param tp=5n
.param twr={3*tp}
.param tww=0.25n
.param trw=0.16n
VDD VDD 0 {vdd}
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
* RBL at VDD through the write and the read's first 1.5 ns, then pulled to 0 V in 1 ns
.param tf={tr+trw+1.5n}
.csparam t_z={tf+1.5n}
Vrb RB 0 pwl(0 {vdd} {tf} {vdd} {tf+1n} 0)
X1n WW B1 RW RB 0 S1N gc3t_sn
X1m WWM B1 RW RB 0 S1M gc3t_sn
X1p WWP B1 RW RB 0 S1P gc3t_sn
X0n WW B0 RW RB 0 S0N gc3t_sn
X0m WWM B0 RW RB 0 S0M gc3t_sn
X0p WWP B0 RW RB 0 S0P gc3t_sn
.ic v(S1N)=0 v(S1M)=0 v(S1P)=0 v(S0N)={vdd} v(S0M)={vdd} v(S0P)={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
meas tran z1n find v(S1N) at=$&t_z
meas tran z0n find v(S0N) at=$&t_z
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
echo "read1_rbl0_v = $&z1n"
echo "read0_rbl0_v = $&z0n"
.endc
.end

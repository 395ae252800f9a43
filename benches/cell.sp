poplar-line cell bench: one column's gain cells, write one and zero, hold, read
* Two columns of 20 gc3t cells (one half's column height), sharing row 0's WWL0/RWL0.
* Column A: row 0 stores a one, rows 1..19 zeros; WBLA is held at 0 through the hold and the
*   read (a one read with its WBL opposite, coupled down through MW's overlap; unselected zeros
*   leak least, so the one's discharge is its own).
* Column B: row 0 stores a zero, rows 1..19 ones; WBLB is held at VDD through the hold and the
*   read. Worst pattern for an unread RBL: every unselected cell has MS on, so each MR sees the
*   full VDD across it (its source pulled to VSS), and the selected zero's SN is pulled up by
*   MW's leakage from a high WBL. Off currents are tens of pA even at ff 85 C, so most of this
*   RBL's fall is the selected cell's node X sharing its charge with RBL as RWL0 rises.
* Drives as the column benches (benches/retention.sp, review R25): each WBL from its data latch
*   (wbl_latch; WD through ctl_buf and the macro's WD wire, WCS through wl_driver with EN high
*   from the sequencer's WCS), the wordlines through wl_driver and the critical column's wire RC,
*   RBL precharged by rbl_precharge from PRE_N through ctl_buf (cells/levels/drives.spice, lines
*   of a half with two columns held, _d2). Ideal sources only at the macro's ports and at the
*   sequencer's outputs, each its group's clock-to-out at this corner after its edge (tq_*, as
*   benches/retention.sp; edge k at k*tp).
* RBL load besides the 20 cells and the precharge: a StrongARM's input (SAE held low) and
*   crbl, the drawn column's RBL wire (8.71 fF, its extraction).
* Timing: the data latches take the rows 1..19 level in cycle 1, rows 1..19 written from edge 2
*   to 5, row 0's level in cycle 6, row 0 written from edge 7 to 10, the hold level in cycle 11;
*   tw = 12 cycles: SN of the one right after its write. tr = tw + thold: PRE_N and RWL0's
*   REN from edge tr (RBL floats from PRE_N's rise), SAE's flop output one cycle later (tsae).
* Prints: sn_one_v, droop_mv, rbl_one_drop_mv, rbl_zero_drop_mv, and sn_one_read_v, sn_zero_read_v.
.param fclk=200e6
.param tp={1/fclk}
.param th={0.45*tp}
.param thold=0.76u
.param crbl=8.71f
* the sequencer's clock-to-out at this deck's supply and temperature: seq_temp is set from $temp
* in the control section (alterparam, reset) before any analysis
.include $ROOT/flow/seq_timing.spice
.include $ROOT/cells/levels/seq_delays.spice
.param seq_temp=-999
.param tq_wd={seq_d_wd+10p}
.param tq_p={seq_d_pulse+10p}
.param tq_s={seq_d_sel+10p}
.param tq_cr={seq_d_wcsr+10p}
.param tq_cf={seq_d_wcsf+10p}
.param tw={12*tp}
.param tr={tw+thold}
.csparam thold={thold}
.csparam tw={tw}
.csparam tp={tp}
.csparam tq={tq_p}
.csparam vddc={vdd}
.include $ROOT/cells/levels/drives.spice

Vdd VDD 0 {vdd}
* sequencer flop outputs
* data: A takes 1 in cycle 6 only, B 0 in cycle 6 only
Vswda S_WDA 0 pwl(0 0 {6*tp+tq_wd} 0 {6*tp+tq_wd+30p} {vdd} {7*tp+tq_wd} {vdd} {7*tp+tq_wd+30p} 0)
Vswdb S_WDB 0 pwl(0 {vdd} {6*tp+tq_wd} {vdd} {6*tp+tq_wd+30p} 0 {7*tp+tq_wd} 0 {7*tp+tq_wd+30p} {vdd})
* WCS (WSEL_W AND CLK): the high phase of cycles 1, 6 and 11
Vswcs S_WCS 0 pwl(0 0 {tp+tq_cr} 0 {tp+tq_cr+30p} {vdd} {tp+th+tq_cf} {vdd} {tp+th+tq_cf+30p} 0
+ {6*tp+tq_cr} 0 {6*tp+tq_cr+30p} {vdd} {6*tp+th+tq_cf} {vdd} {6*tp+th+tq_cf+30p} 0
+ {11*tp+tq_cr} 0 {11*tp+tq_cr+30p} {vdd} {11*tp+th+tq_cf} {vdd} {11*tp+th+tq_cf+30p} 0)
* write wordlines: WEN from edge 2 to 5 (rows 1..19) and 7 to 10 (row 0)
Vswen S_WEN 0 pwl(0 0 {2*tp+tq_p} 0 {2*tp+tq_p+30p} {vdd} {5*tp+tq_p} {vdd} {5*tp+tq_p+30p} 0
+ {7*tp+tq_p} 0 {7*tp+tq_p+30p} {vdd} {10*tp+tq_p} {vdd} {10*tp+tq_p+30p} 0)
Vswselu S_WSELU 0 pwl(0 0 {tp+tq_s} 0 {tp+tq_s+30p} {vdd} {6*tp+tq_s} {vdd} {6*tp+tq_s+30p} 0)
Vswsel0 S_WSEL0 0 pwl(0 0 {6*tp+tq_s} 0 {6*tp+tq_s+30p} {vdd} {11*tp+tq_s} {vdd} {11*tp+tq_s+30p} 0)
* the read: REN and PRE_N from edge tr, row 0 selected from 4 cycles before
Vsren S_REN 0 pwl(0 0 {tr+tq_p} 0 {tr+tq_p+30p} {vdd})
Vsrsel0 S_RSEL0 0 pwl(0 0 {tr-4*tp+tq_s} 0 {tr-4*tp+tq_s+30p} {vdd})
Vspre S_PRE_N 0 pwl(0 0 {tr+tq_p} 0 {tr+tq_p+30p} {vdd})
* drivers and lines
Xwda S_WDA WDA VDD 0 wd_line_d1
Xwdb S_WDB WDB VDD 0 wd_line_d1
Xwcs S_WCS VDD WCS VDD 0 wcs_line_d2
Xwwl0 S_WSEL0 S_WEN WWL0 VDD 0 wwl_line_d2
Xwwlu S_WSELU S_WEN WWLU VDD 0 wwl_rows19_d2
Xrwl0 S_RSEL0 S_REN RWL0 VDD 0 rwl_line_d2
Xrwlu 0 S_REN RWLU VDD 0 rwl_rows19_d2
Xpre S_PRE_N PRE_N VDD 0 pre_n_line_d2
* SAE held low by its buffer: the StrongARMs are RBL's input load here
Xsae 0 SAE VDD 0 ctl_buf
* data latches, precharge and sense inputs
Xla WDA WCS WBLA VDD 0 wbl_latch
Xlb WDB WCS WBLB VDD 0 wbl_latch
Xpa PRE_N RBLA VDD rbl_precharge
Xpb PRE_N RBLB VDD rbl_precharge
* the StrongARMs' other input at code 16's level: a DC level for their input load, not a sense
Vref VREF 0 {vdd*115/141}
Xsa SAE RBLA VREF OPA ONA VDD 0 strongarm
Xsb SAE RBLB VREF OPB ONB VDD 0 strongarm
Cla RBLA 0 {crbl}
Clb RBLB 0 {crbl}

Xa0 WWL0 WBLA RWL0 RBLA 0 gc3t
Xa1 WWLU WBLA RWLU RBLA 0 gc3t
Xa2 WWLU WBLA RWLU RBLA 0 gc3t
Xa3 WWLU WBLA RWLU RBLA 0 gc3t
Xa4 WWLU WBLA RWLU RBLA 0 gc3t
Xa5 WWLU WBLA RWLU RBLA 0 gc3t
Xa6 WWLU WBLA RWLU RBLA 0 gc3t
Xa7 WWLU WBLA RWLU RBLA 0 gc3t
Xa8 WWLU WBLA RWLU RBLA 0 gc3t
Xa9 WWLU WBLA RWLU RBLA 0 gc3t
Xa10 WWLU WBLA RWLU RBLA 0 gc3t
Xa11 WWLU WBLA RWLU RBLA 0 gc3t
Xa12 WWLU WBLA RWLU RBLA 0 gc3t
Xa13 WWLU WBLA RWLU RBLA 0 gc3t
Xa14 WWLU WBLA RWLU RBLA 0 gc3t
Xa15 WWLU WBLA RWLU RBLA 0 gc3t
Xa16 WWLU WBLA RWLU RBLA 0 gc3t
Xa17 WWLU WBLA RWLU RBLA 0 gc3t
Xa18 WWLU WBLA RWLU RBLA 0 gc3t
Xa19 WWLU WBLA RWLU RBLA 0 gc3t
Xb0 WWL0 WBLB RWL0 RBLB 0 gc3t
Xb1 WWLU WBLB RWLU RBLB 0 gc3t
Xb2 WWLU WBLB RWLU RBLB 0 gc3t
Xb3 WWLU WBLB RWLU RBLB 0 gc3t
Xb4 WWLU WBLB RWLU RBLB 0 gc3t
Xb5 WWLU WBLB RWLU RBLB 0 gc3t
Xb6 WWLU WBLB RWLU RBLB 0 gc3t
Xb7 WWLU WBLB RWLU RBLB 0 gc3t
Xb8 WWLU WBLB RWLU RBLB 0 gc3t
Xb9 WWLU WBLB RWLU RBLB 0 gc3t
Xb10 WWLU WBLB RWLU RBLB 0 gc3t
Xb11 WWLU WBLB RWLU RBLB 0 gc3t
Xb12 WWLU WBLB RWLU RBLB 0 gc3t
Xb13 WWLU WBLB RWLU RBLB 0 gc3t
Xb14 WWLU WBLB RWLU RBLB 0 gc3t
Xb15 WWLU WBLB RWLU RBLB 0 gc3t
Xb16 WWLU WBLB RWLU RBLB 0 gc3t
Xb17 WWLU WBLB RWLU RBLB 0 gc3t
Xb18 WWLU WBLB RWLU RBLB 0 gc3t
Xb19 WWLU WBLB RWLU RBLB 0 gc3t
* defined start of the latches: data latches at 0, the WD lines' load latches at 0
.ic v(WBLA)=0 v(WBLB)=0 v(xwda.wbl)=0 v(xwdb.wbl)=0

.control
* the sequencer's clock-to-out at this temperature (cells/levels/seq_delays.spice)
alterparam seq_temp = $temp
reset
set num_threads=1
save v(xa0.sn) v(xb0.sn) v(rbla) v(rblb) v(rwl0)
let tr = tw + thold
let tsae = tr + tp + tq
let tend = tsae + 1e-9
let tpre = tr - 1e-12
tran 20p $&tend 0 1n
* a measure that fails leaves the sentinel, which prints as an obvious failure
let sn_w = -9.999
let sn_r = -9.999
let snz_r = -9.999
let ra = -9.999
let rb = -9.999
meas tran sn_w find v(xa0.sn) at=$&tw
meas tran sn_r find v(xa0.sn) at=$&tpre
meas tran snz_r find v(xb0.sn) at=$&tpre
meas tran ra find v(rbla) at=$&tsae
meas tran rb find v(rblb) at=$&tsae
let nfail = (sn_w lt -9) + (sn_r lt -9) + (snz_r lt -9) + (ra lt -9) + (rb lt -9)
if nfail > 0
  echo "ERROR: $&nfail measures failed"
  let sn_one_v = -1e6
  let droop_mv = 1e6
  let rbl_one_drop_mv = -1e6
  let rbl_zero_drop_mv = 1e6
else
  let sn_one_v = sn_w
  let droop_mv = 1000*(sn_w - sn_r)
  let rbl_one_drop_mv = 1000*(vddc - ra)
  let rbl_zero_drop_mv = 1000*(vddc - rb)
end
let sn_one_read_v = sn_r
let sn_zero_read_v = snz_r
echo "sn_one_v = $&sn_one_v"
echo "droop_mv = $&droop_mv"
echo "rbl_one_drop_mv = $&rbl_one_drop_mv"
echo "rbl_zero_drop_mv = $&rbl_zero_drop_mv"
echo "sn_one_read_v = $&sn_one_read_v"
echo "sn_zero_read_v = $&sn_zero_read_v"
.endc
.end

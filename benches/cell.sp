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
* Ideal sources for WWL/WBL/RWL; RBL precharged to VDD by an ideal switch that opens as RWL0
* rises (the precharge turns off at the same edge, E4) and floats for 5 ns (E4..E5).
* RBL load besides the 20 MR drains in the cells (about 5.6 fF small-signal): crbl = 12 fF (wire
*   about 30 um of met1 at about 0.2 fF/um = 6 fF, the StrongARM input gate about 4 fF, the
*   precharge PMOS drain about 2 fF); about 18 fF in all.
* Timing: rows 1..19 written 1..16 ns, row 0 written 20..35 ns (15 ns, WWL high E4..E7),
*   WBLs flip to the hold level at 37 ns, tw = 38 ns: SN of the one right after its write.
*   tr = tw + thold: RWL0 rises (200 ps), RBL floats; SAE at tr + 5 ns.
* Prints: sn_one_v, droop_mv, rbl_one_drop_mv, rbl_zero_drop_mv, and sn_one_read_v, sn_zero_read_v.
.param thold=0.76u
.param crbl=12f
.param tw=38n
.csparam thold={thold}
.csparam tw={tw}
.csparam vddc={vdd}

Vdd VDD 0 {vdd}
* row 0 and rows 1..19 write wordlines, row 0 read wordline; unselected RWLs at 0
Vwwlu WWLU 0 PWL(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0)
Vwwl0 WWL0 0 PWL(0 0 20n 0 20.1n {vdd} 35n {vdd} 35.1n 0)
Vrwl0 RWL0 0 PWL(0 0 {tw+thold} 0 {tw+thold+200p} {vdd})
* write bitlines
Vwbla WBLA 0 PWL(0 0 18n 0 18.1n {vdd} 37n {vdd} 37.1n 0)
Vwblb WBLB 0 PWL(0 {vdd} 18n {vdd} 18.1n 0 37n 0 37.1n {vdd})
* ideal precharge: closed until tr, then open
Vpre PRE 0 PWL(0 1 {tw+thold} 1 {tw+thold+10p} 0)
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e15
Spa RBLA VDD PRE 0 swpre
Spb RBLB VDD PRE 0 swpre
Cla RBLA 0 {crbl}
Clb RBLB 0 {crbl}

Xa0 WWL0 WBLA RWL0 RBLA 0 gc3t
Xa1 WWLU WBLA 0 RBLA 0 gc3t
Xa2 WWLU WBLA 0 RBLA 0 gc3t
Xa3 WWLU WBLA 0 RBLA 0 gc3t
Xa4 WWLU WBLA 0 RBLA 0 gc3t
Xa5 WWLU WBLA 0 RBLA 0 gc3t
Xa6 WWLU WBLA 0 RBLA 0 gc3t
Xa7 WWLU WBLA 0 RBLA 0 gc3t
Xa8 WWLU WBLA 0 RBLA 0 gc3t
Xa9 WWLU WBLA 0 RBLA 0 gc3t
Xa10 WWLU WBLA 0 RBLA 0 gc3t
Xa11 WWLU WBLA 0 RBLA 0 gc3t
Xa12 WWLU WBLA 0 RBLA 0 gc3t
Xa13 WWLU WBLA 0 RBLA 0 gc3t
Xa14 WWLU WBLA 0 RBLA 0 gc3t
Xa15 WWLU WBLA 0 RBLA 0 gc3t
Xa16 WWLU WBLA 0 RBLA 0 gc3t
Xa17 WWLU WBLA 0 RBLA 0 gc3t
Xa18 WWLU WBLA 0 RBLA 0 gc3t
Xa19 WWLU WBLA 0 RBLA 0 gc3t
Xb0 WWL0 WBLB RWL0 RBLB 0 gc3t
Xb1 WWLU WBLB 0 RBLB 0 gc3t
Xb2 WWLU WBLB 0 RBLB 0 gc3t
Xb3 WWLU WBLB 0 RBLB 0 gc3t
Xb4 WWLU WBLB 0 RBLB 0 gc3t
Xb5 WWLU WBLB 0 RBLB 0 gc3t
Xb6 WWLU WBLB 0 RBLB 0 gc3t
Xb7 WWLU WBLB 0 RBLB 0 gc3t
Xb8 WWLU WBLB 0 RBLB 0 gc3t
Xb9 WWLU WBLB 0 RBLB 0 gc3t
Xb10 WWLU WBLB 0 RBLB 0 gc3t
Xb11 WWLU WBLB 0 RBLB 0 gc3t
Xb12 WWLU WBLB 0 RBLB 0 gc3t
Xb13 WWLU WBLB 0 RBLB 0 gc3t
Xb14 WWLU WBLB 0 RBLB 0 gc3t
Xb15 WWLU WBLB 0 RBLB 0 gc3t
Xb16 WWLU WBLB 0 RBLB 0 gc3t
Xb17 WWLU WBLB 0 RBLB 0 gc3t
Xb18 WWLU WBLB 0 RBLB 0 gc3t
Xb19 WWLU WBLB 0 RBLB 0 gc3t

.control
set num_threads=1
save v(xa0.sn) v(xb0.sn) v(rbla) v(rblb) v(rwl0)
let tr = tw + thold
let tsae = tr + 5e-9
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

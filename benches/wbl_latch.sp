poplar-line wbl_latch bench: data latch write through WCS, hold while WD moves
* One wbl_latch on its write bitline: 20 gc3t cells (WWL and RWL at 0, RBL precharged) give the
* 20 MW drains; cwire = 8 fF is the WBL wire (about 25 um across 20 cells of about 1.25 um and
* 15 um through the periphery to the latch, about 40 um of met1 at about 0.2 fF/um; its resistance,
* about 40 ohm, is left out). Total WBL about 14 fF.
* CLK 200 MHz, 45 % high phase (2.25 ns). Drives as the column benches (review R25,
* cells/levels/drives.spice, a half's lines with one column held, _d1): WCS through its wl_driver
* (EN high) with the other columns' enables and wire, from the sequencer's WCS output (WSEL_W AND
* CLK: the high phase of cycles 1 and 4); WD through ctl_buf, the macro's WD wire and the other
* bit-9 columns' latches, from the input register. The sequencer's outputs are ideal sources that
* move after their edge by the bridges' 10 ps and their group's clock-to-out at this corner (as
* the macro's bridges, cells/levels/seq_delays.spice: WD's latest, WCS rising latest and falling
* earliest), with 30 ps edges.
*   edge 1 (5 ns):  WD -> 1, WCS high: write a one.
*   edge 2 (10 ns): WD -> 0, WCS low:  the one must hold.
*   edge 3 (15 ns): WD -> 1, WCS low.
*   edge 4 (20 ns): WD -> 0, WCS high: write a zero.
*   edge 5 (25 ns): WD -> 1, WCS low:  the zero must hold (to 35 ns).
* write_ns: WD's 50 % crossing at the latch to WBL within 10 % of its new level, the slower of
*   the two writes.
* write_slack_ns: WBL within 10 % of its new level to WCS's falling 50 % crossing, the smaller.
* hold_ok: 1 when WBL stays within 10 % of the word from WCS's fall until the next write (one) or
*   the end (zero), through WD's changes with WCS low.
* Then WD is made later by wd_late = 0.2 i ns, i = 0..15, against the same WCS: tcq_max_ns is WD's
* clock-to-out at the latest step at which both words are still held after WCS falls.
* the sequencer's clock-to-out at this deck's supply and temperature: seq_temp is set from $temp
* in the control section (alterparam, reset) before any analysis
.include $ROOT/flow/seq_timing.spice
.include $ROOT/cells/levels/seq_delays.spice
.include $ROOT/cells/levels/drives.spice
.param seq_temp=-999
.param wd_late=0
.param tq_wd={seq_d_wd+10p+wd_late}
.param tq_cr={seq_d_wcsr+10p}
.param tq_cf={seq_d_wcsf+10p}
.param th=2.25n
.param cwire=8f
.csparam tcq0={seq_d_wd}
.csparam vddc={vdd}

Vdd VDD 0 {vdd}
Vswcs S_WCS 0 pwl(0 0 {5n+tq_cr} 0 {5n+tq_cr+30p} {vdd} {5n+th+tq_cf} {vdd} {5n+th+tq_cf+30p} 0
+ {20n+tq_cr} 0 {20n+tq_cr+30p} {vdd} {20n+th+tq_cf} {vdd} {20n+th+tq_cf+30p} 0)
Vswd S_WD 0 pwl(0 0
+ {5n+tq_wd} 0 {5n+tq_wd+30p} {vdd}
+ {10n+tq_wd} {vdd} {10n+tq_wd+30p} 0
+ {15n+tq_wd} 0 {15n+tq_wd+30p} {vdd}
+ {20n+tq_wd} {vdd} {20n+tq_wd+30p} 0
+ {25n+tq_wd} 0 {25n+tq_wd+30p} {vdd})
Xwcs S_WCS VDD WCS VDD 0 wcs_line_d1
Xwd S_WD WD VDD 0 wd_line_d1
Xdut WD WCS WBL VDD 0 wbl_latch
Cw WBL 0 {cwire}
Xc0 0 WBL 0 VDD 0 gc3t
Xc1 0 WBL 0 VDD 0 gc3t
Xc2 0 WBL 0 VDD 0 gc3t
Xc3 0 WBL 0 VDD 0 gc3t
Xc4 0 WBL 0 VDD 0 gc3t
Xc5 0 WBL 0 VDD 0 gc3t
Xc6 0 WBL 0 VDD 0 gc3t
Xc7 0 WBL 0 VDD 0 gc3t
Xc8 0 WBL 0 VDD 0 gc3t
Xc9 0 WBL 0 VDD 0 gc3t
Xc10 0 WBL 0 VDD 0 gc3t
Xc11 0 WBL 0 VDD 0 gc3t
Xc12 0 WBL 0 VDD 0 gc3t
Xc13 0 WBL 0 VDD 0 gc3t
Xc14 0 WBL 0 VDD 0 gc3t
Xc15 0 WBL 0 VDD 0 gc3t
Xc16 0 WBL 0 VDD 0 gc3t
Xc17 0 WBL 0 VDD 0 gc3t
Xc18 0 WBL 0 VDD 0 gc3t
Xc19 0 WBL 0 VDD 0 gc3t

* defined start: the latch holds a zero, as do the other bit-9 columns' latches on WD
.ic v(WBL)=0 v(xdut.wblb)={vdd} v(xwd.wbl)=0

.control
* the sequencer's clock-to-out at this temperature (cells/levels/seq_delays.spice)
alterparam seq_temp = $temp
reset
set num_threads=1
save v(wd) v(wcs) v(wbl)
tran 5p 35n
let vh = 0.5*vddc
let v90 = 0.9*vddc
let v10 = 0.1*vddc
let t_wd1 = -1
let t_wb1 = -1
let t_cs1 = -1
let t_wd4 = -1
let t_wb4 = -1
let t_cs4 = -1
let wmin1 = -1
let wmax0 = 9
meas tran t_wd1 when v(wd)=$&vh rise=1
meas tran t_wb1 when v(wbl)=$&v90 rise=1
meas tran t_cs1 when v(wcs)=$&vh fall=1
meas tran t_wd4 when v(wd)=$&vh fall=2
meas tran t_wb4 when v(wbl)=$&v10 fall=1
meas tran t_cs4 when v(wcs)=$&vh fall=2
* held words: from WCS's fall (WBL has settled by then or the write failed) to the next write or the end
meas tran wmin1 min v(wbl) from=$&t_cs1 to=19.95n
meas tran wmax0 max v(wbl) from=$&t_cs4 to=35n
let nfail = (t_wd1 lt 0) + (t_wb1 lt 0) + (t_cs1 lt 0) + (t_wd4 lt 0) + (t_wb4 lt 0) + (t_cs4 lt 0) + (wmin1 lt 0) + (wmax0 gt 8)
* write_fails: measures that found nothing; t_wb1 or t_wb4 (may_fail) when a write never reached
* 10 % of its level, which sets write_ns = 1e6
echo "write_fails = $&nfail"
if nfail > 0
  let write_ns = 1e6
  let write_slack_ns = -1e6
  let hold_ok = 0
else
  let wr_ns = 1e9*(t_wb1 - t_wd1)
  let wf_ns = 1e9*(t_wb4 - t_wd4)
  let write_ns = max(wr_ns, wf_ns)
  let sr_ns = 1e9*(t_cs1 - t_wb1)
  let sf_ns = 1e9*(t_cs4 - t_wb4)
  let write_slack_ns = min(sr_ns, sf_ns)
  let hold_ok = (wmin1 ge v90) * (wmax0 le v10)
  echo "write_rise_ns = $&wr_ns"
  echo "write_fall_ns = $&wf_ns"
end
echo "write_ns = $&write_ns"
echo "write_slack_ns = $&write_slack_ns"
echo "hold_ok = $&hold_ok"

* step WD later against the same WCS: wd_late = 0.2 i ns, i = 0..15, by bisection (a later WD
* only shortens the write, so the held steps are the low ones): four trans in place of 16;
* lo is the latest held step found (-1: none), hi the earliest failed (16: none); loop state in
* shell variables, as each tran is a new plot
set lo = -1
set hi = 16
repeat 4
  let span = $hi - ($lo)
  if span > 1
    let mid = floor(($hi + ($lo))/2)
    let late = mid*0.2e-9
    set midi = "$&mid"
    alterparam wd_late = $&late
    reset
    tran 5p 35n
    let v90 = 0.9*vddc
    let v10 = 0.1*vddc
    let h1 = -1
    let h0 = 9
    meas tran h1 find v(wbl) at=12.5n
    meas tran h0 find v(wbl) at=27.5n
    if (h1 ge v90) and (h0 le v10)
      set lo = "$midi"
    else
      set hi = "$midi"
    end
  end
end
let tcqmax = 0
if $lo > -1
  let tcqmax = tcq0 + $lo*0.2e-9
end
let tcq_max_ns = 1e9*tcqmax
echo "tcq_max_ns = $&tcq_max_ns"
.endc
.end

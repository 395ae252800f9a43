poplar-line wbl_latch bench: data latch write through WCS, hold while WD moves
* One wbl_latch on its write bitline: 20 gc3t cells (WWL and RWL at 0, RBL precharged) give the
* 20 MW drains; cwire = 8 fF is the WBL wire (about 25 um across 20 cells of about 1.25 um and
* 15 um through the periphery to the latch, about 40 um of met1 at about 0.2 fF/um; its resistance,
* about 40 ohm, is left out). Total WBL about 14 fF.
* CLK 200 MHz, 45 % high phase (2.25 ns). WCS = WSEL AND CLK is taken as the high phase itself with
* 100 ps edges (no gate delay: a delayed WCS would close later and give more time). WD is an
* ideal source that changes tcq after every rising edge (50 % point, 150 ps ramp), as the input
* register's clock-to-out at ss.
*   edge 1 (5 ns):  WD -> 1, WCS high: write a one.
*   edge 2 (10 ns): WD -> 0, WCS low:  the one must hold.
*   edge 3 (15 ns): WD -> 1, WCS low.
*   edge 4 (20 ns): WD -> 0, WCS high: write a zero.
*   edge 5 (25 ns): WD -> 1, WCS low:  the zero must hold (to 35 ns).
* write_ns: WD's 50 % crossing to WBL within 10 % of its new level, the slower of the two writes.
* write_slack_ns: WBL within 10 % of its new level to WCS's falling 50 % crossing, the smaller.
* hold_ok: 1 when WBL stays within 10 % of the word from WCS's fall until the next write (one) or
*   the end (zero), through WD's changes with WCS low.
* Then tcq is stepped from 1.0 to 2.2 ns (WD later against the same WCS): tcq_max_ns is the
* latest step at which both words are still held after WCS falls.
.param tcq=0.95n
.param twd=150p
.param cwire=8f
.csparam tcq0={tcq}
.csparam vddc={vdd}

Vdd VDD 0 {vdd}
Vwcs WCS 0 PWL(0 0 4.95n 0 5.05n {vdd} 7.2n {vdd} 7.3n 0
+ 19.95n 0 20.05n {vdd} 22.2n {vdd} 22.3n 0)
Vwd WD 0 PWL(0 0
+ {5n+tcq-twd/2} 0 {5n+tcq+twd/2} {vdd}
+ {10n+tcq-twd/2} {vdd} {10n+tcq+twd/2} 0
+ {15n+tcq-twd/2} 0 {15n+tcq+twd/2} {vdd}
+ {20n+tcq-twd/2} {vdd} {20n+tcq+twd/2} 0
+ {25n+tcq-twd/2} 0 {25n+tcq+twd/2} {vdd})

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

* defined start: the latch holds a zero
.ic v(WBL)=0 v(xdut.wblb)={vdd}

.control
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

* step WD later against the same WCS: tcq = 1.0 + 0.1 i ns, i = 0..12, by bisection (a later WD
* only shortens the hold, so the held steps are the low ones): four trans in place of thirteen;
* lo is the latest held step found (-1: none), hi the earliest failed (13: none); loop state in
* shell variables, as each tran is a new plot
set lo = -1
set hi = 13
repeat 4
  let span = $hi - ($lo)
  if span > 1
    let mid = floor(($hi + ($lo))/2)
    let tqv = 1e-9 + mid*0.1e-9
    set midi = "$&mid"
    alterparam tcq = $&tqv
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
  let tcqmax = 1e-9 + $lo*0.1e-9
end
let tcq_max_ns = 1e9*tcqmax
echo "tcq_max_ns = $&tcq_max_ns"
.endc
.end

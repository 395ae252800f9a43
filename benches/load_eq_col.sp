poplar-line load equivalence: sense_col_x39 against 39 separate sense_col
* Design review R24: a load copy (m=39 on each kit device line, cells/levels/load_copies.spice)
* must draw what the 39 separate instances (cells/levels/sense_load.spice, sense_half39) draw.
* Two groups side by side in one run, so both see the same time points: A the copy, B the 39
* instances. Each has its own VREF, fed as the column benches feed a half (the follower and its
* decap, here from an ideal tap at code 16; 150 ohm, 12 fF and the other columns' wire), its own
* PRE_N and SAE from ctl_buf with the column benches' wire (cells/levels/drives.spice). RWL, WWL
* and WBL are common sources, as the benches' copies of the column's.
* Schedule: 4 periods of 8 cycles (one half's); in period k the cells are written with bit
* 1, 0, 1, 0 (WWL from edge 8k+1 to 8k+3), PRE_N and RWL high from edge 8k+4 to 8k+6, SAE from
* 8k+5 to 8k+6 (flop outputs TQ after the edge, as the benches). The run ends at the fifth
* period's SAE edge.
* Tight settings: a breakpoint every 50 ps from 0.1 ns before each SAE input rises to 1 ns after
* it falls (note 42: about 11 ps a step), 200 ps at most elsewhere.
* Prints, over the 4 senses (charge from 50 ps before SAE's 5 % rise to its 50 % fall, each
* group's own SAE; |A - B| in % of B):
*   q_vref_err_pct, q_sae_err_pct  the largest charge error from VREF and from SAE
*   vref_next_err_mv  the largest |VREF_A - VREF_B| 20 ps before the next sense's SAE 5 % rise
*   vref_dip_err_mv   the largest difference of VREF's lowest value while SAE is high
*   q_vref_fc, q_sae_fc  the 39 instances' charge of the first sense (a one), for the log
.param fclk=200e6
.param tp={1/fclk}
.param code=16
.param tcq=0.95n
.param tq={tcq+10p}
* periods (the grid sources below hold 4)
.param nper=4
.csparam tp={tp}
.csparam tq={tq}
.csparam nper={nper}
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/sense_load.spice
.include $ROOT/cells/levels/load_copies.spice
.include $ROOT/cells/levels/drives.spice
* time step: the grid over each sense
Vgrid0 GRID0 0 pulse(0 1m {5*tp+tq-100p} 50p 50p 50p 200p 36)
Vgrid1 GRID1 0 pulse(0 1m {13*tp+tq-100p} 50p 50p 50p 200p 36)
Vgrid2 GRID2 0 pulse(0 1m {21*tp+tq-100p} 50p 50p 50p 200p 36)
Vgrid3 GRID3 0 pulse(0 1m {29*tp+tq-100p} 50p 50p 50p 200p 36)
Rgrid0 GRID0 0 1meg
Rgrid1 GRID1 0 1meg
Rgrid2 GRID2 0 1meg
Rgrid3 GRID3 0 1meg
VDD VDD 0 {vdd}
* the tap of the code (ref_ladder: (99 + code)/141 VDD)
Vtap TAP 0 {vdd*(99+code)/141}
* sequencer flop outputs, common to both groups
Vspre S_PRE_N 0 pulse(0 {vdd} {4*tp+tq} 30p 30p {2*tp-30p} {8*tp})
Vssae S_SAE 0 pulse(0 {vdd} {5*tp+tq} 30p 30p {tp-30p} {8*tp})
* the cells' lines: wordlines as the far end of the benches' ladders (about 120 ps edges), WBL
* 1, 0, 1, 0
Vrwl RWL 0 pulse(0 {vdd} {4*tp+tq+0.1n} 120p 120p {2*tp-120p} {8*tp})
Vwwl WWL 0 pulse(0 {vdd} {tp+tq+0.1n} 200p 200p {2*tp-200p} {8*tp})
Vwbl WBL 0 pulse({vdd} 0 {8*tp} 50p 50p {8*tp-50p} {16*tp})
* group A: the copy
IbA VDD IBA 10u
XotaA TAP VREFA VREFA IBA VDD 0 ref_ota
XdecA VREFA 0 ref_decap
RvA VREFA VREFA_E 150
CvA VREFA_E 0 12f
XvwA VREFA_E 0 vref_wire_d1
XpreA S_PRE_N PRE_NA VDD 0 pre_n_line_d1
XsaeA S_SAE SAEA VDD 0 sae_line_d1
VmvA VREFA_E VREFA_L 0
VmsA SAEA SAEA_L 0
XA PRE_NA SAEA_L VREFA_L RWL WWL WBL VDD 0 sense_col_x39
* group B: 39 separate instances
IbB VDD IBB 10u
XotaB TAP VREFB VREFB IBB VDD 0 ref_ota
XdecB VREFB 0 ref_decap
RvB VREFB VREFB_E 150
CvB VREFB_E 0 12f
XvwB VREFB_E 0 vref_wire_d1
XpreB S_PRE_N PRE_NB VDD 0 pre_n_line_d1
XsaeB S_SAE SAEB VDD 0 sae_line_d1
VmvB VREFB_E VREFB_L 0
VmsB SAEB SAEB_L 0
XB PRE_NB SAEB_L VREFB_L RWL WWL WBL VDD 0 sense_half39
.control
set num_threads=1
save v(SAEA) v(SAEB) v(VREFA_L) v(VREFB_L) i(VmvA) i(VmvB) i(VmsA) i(VmsB)
let tstop = (8*nper + 5)*tp + tq + 0.6n
tran 10p $&tstop 0 200p
let v05 = 0.05*vdd_v
let v10 = 0.1*vdd_v
let v50 = 0.5*vdd_v
let v90 = 0.9*vdd_v
* every measure starts at a sentinel: one that fails leaves it, and is counted
let sent = -1e30
let qv = vector(2*nper)
let qs = vector(2*nper)
let vd = vector(2*nper)
let vn = vector(2*nper + 2)
let nfail = 0
* group g (0: A, the copy; 1: B, the instances), period k: results at place 2k + g
let g = 0
while g < 2
  let k = 0
  while k < nper + 1
    let tlo = (8*k + 4.5)*tp
    let t0 = sent
    let t1 = sent
    let t2 = sent
    let t3 = sent
    let x = sent
    if g = 0
      meas tran t0 when v(SAEA)=$&v05 rise=1 from=$&tlo
    else
      meas tran t0 when v(SAEB)=$&v05 rise=1 from=$&tlo
    end
    if t0 lt 0
      let nfail = nfail + 1
      let t0 = tlo
    end
    let tbef = t0 - 20p
    if g = 0
      meas tran x find v(VREFA_L) at=$&tbef
    else
      meas tran x find v(VREFB_L) at=$&tbef
    end
    let nfail = nfail + (x lt -1e29)
    let vn[2*k+g] = x
    if k lt nper
      if g = 0
        meas tran t1 when v(SAEA)=$&v10 rise=1 from=$&tlo
        meas tran t2 when v(SAEA)=$&v90 fall=1 from=$&tlo
        meas tran t3 when v(SAEA)=$&v50 fall=1 from=$&tlo
      else
        meas tran t1 when v(SAEB)=$&v10 rise=1 from=$&tlo
        meas tran t2 when v(SAEB)=$&v90 fall=1 from=$&tlo
        meas tran t3 when v(SAEB)=$&v50 fall=1 from=$&tlo
      end
      let nfail = nfail + (t1 lt 0) + (t2 lt 0) + (t3 lt 0)
      if (t1 lt 0) or (t2 lt 0) or (t3 lt 0)
        let t1 = tlo
        let t2 = tlo + tp
        let t3 = tlo + tp
      end
      let tq0 = t0 - 50p
      let a = sent
      let b = sent
      let c = sent
      if g = 0
        meas tran a integ i(VmvA) from=$&tq0 to=$&t3
        meas tran b integ i(VmsA) from=$&tq0 to=$&t3
        meas tran c min v(VREFA_L) from=$&t1 to=$&t2
      else
        meas tran a integ i(VmvB) from=$&tq0 to=$&t3
        meas tran b integ i(VmsB) from=$&tq0 to=$&t3
        meas tran c min v(VREFB_L) from=$&t1 to=$&t2
      end
      let nfail = nfail + (a lt -1e29) + (b lt -1e29) + (c lt -1e29)
      let qv[2*k+g] = a
      let qs[2*k+g] = b
      let vd[2*k+g] = c
    end
    let k = k + 1
  end
  let g = g + 1
end
* the largest errors over the senses
let ev = 0
let es = 0
let ed = 0
let en = 0
let k = 0
while k < nper
  let e = 100*abs(qv[2*k] - qv[2*k+1])/abs(qv[2*k+1])
  if e gt ev
    let ev = e
  end
  let e = 100*abs(qs[2*k] - qs[2*k+1])/abs(qs[2*k+1])
  if e gt es
    let es = e
  end
  let e = 1000*abs(vd[2*k] - vd[2*k+1])
  if e gt ed
    let ed = e
  end
  let e = 1000*abs(vn[2*k+2] - vn[2*k+3])
  if e gt en
    let en = e
  end
  let a = 1e15*qv[2*k]
  let b = 1e15*qv[2*k+1]
  let c = 1e15*qs[2*k]
  let d = 1e15*qs[2*k+1]
  let x = 1000*(vn[2*k+2] - vn[2*k+3])
  echo "sense $&k: from VREF $&a against $&b fC, from SAE $&c against $&d fC, VREF at the next $&x mV apart"
  let k = k + 1
end
let q_vref = 1e15*qv[1]
let q_sae = 1e15*qs[1]
if nfail > 0
  echo "ERROR: $&nfail measures failed"
  let ev = 1e6
  let es = 1e6
  let ed = 1e6
  let en = 1e6
end
echo "measures_failed = $&nfail"
echo "q_vref_err_pct = $&ev"
echo "q_sae_err_pct = $&es"
echo "vref_next_err_mv = $&en"
echo "vref_dip_err_mv = $&ed"
echo "q_vref_fc = $&q_vref"
echo "q_sae_fc = $&q_sae"
.endc
.end

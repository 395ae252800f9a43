poplar-line load equivalence: strongarm_x9 against nine strongarm instances
* Design review R24: the macro's load copy strongarm_x9 (m=9 on each kit device line,
* cells/levels/load_copies.spice) against the nine separate instances it stands for.
* Two groups in one deck, each fed as the macro feeds a half:
*   VREF  its own sense_ref (ladder, follower, decap) at the static code, through the macro's
*         150 ohm and 12 fF, with the 36 undrawn columns' wire (64 fF, cells/levels/macro.py)
*   SAE   its own ctl_buf, with the half's wire (165 fF) and the other 31 StrongARMs' clock
*         inputs (31 x 7.5 fF) so that its edge is the macro's
*   INP   a copy of one RBL-like waveform (E source, as the macro's Einp): precharged to VDD, from
*         E4 a one falls and a zero droops, SAE from E5 to E6, precharge again at E6
* Five senses 40 ns apart (8 cycles at 200 MHz, one half's reads): one, zero, zero, one, one.
* Tight settings: ngspice's tolerances, no XSPICE (trtol 7), steps of at most 20 ps.
* Prints (non-negative; 1e6 where a measure failed or a decision is wrong):
*   q_vref_err_pct    |charge from VREF, copy - separate| / separate, worst sense, %
*   q_sae_err_pct     the same for the charge from SAE
*   vref_next_err_mv  |VREF copy - VREF separate| 0.2 ns before each later sense's 10 % point
*   q_vref_fc, q_sae_fc  the separate group's charge, largest sense; sae_rise_ps its SAE edge
* A sense's charge: from 0.2 ns before SAE's 10 % rise to its 50 % fall, the separate group's
* edges for both groups.
.param tp=5n
.param t0=6n
.param tsen={8*tp}
.param code=16
.param vpre={vdd}
.param v1a={0.55*vdd}
.param v1b={0.3*vdd}
.param v0={0.97*vdd}
.csparam tstart={t0}
.csparam tp={tp}
.csparam tsen={tsen}
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/load_copies.spice
VDD VDD 0 {vdd}
Vt0 T0 0 {vdd*(code-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 T4 0 {vdd*floor(code/16)}
* RBL-like input: sense k (0..4) has E4 at t0 + k tsen; ones at k = 0, 3, 4
Vrbl RBL 0 pwl(0 {vpre}
+ {t0} {vpre} {t0+tp} {v1a} {t0+2*tp} {v1b} {t0+2*tp+0.5n} {vpre}
+ {t0+tsen} {vpre} {t0+tsen+tp} {v0} {t0+tsen+2*tp} {v0} {t0+tsen+2*tp+0.5n} {vpre}
+ {t0+2*tsen} {vpre} {t0+2*tsen+tp} {v0} {t0+2*tsen+2*tp} {v0} {t0+2*tsen+2*tp+0.5n} {vpre}
+ {t0+3*tsen} {vpre} {t0+3*tsen+tp} {v1a} {t0+3*tsen+2*tp} {v1b} {t0+3*tsen+2*tp+0.5n} {vpre}
+ {t0+4*tsen} {vpre} {t0+4*tsen+tp} {v1a} {t0+4*tsen+2*tp} {v1b} {t0+4*tsen+2*tp+0.5n} {vpre})
* SAE's buffer input: E5 to E6 of each sense, 30 ps edges
Vsae SAE_IN 0 pulse(0 {vdd} {t0+tp} 30p 30p {tp-30p} {tsen} 5)
* separate group (A): nine instances
Iba VDD IBIAS_A 10u
Xrefa T0 T1 T2 T3 T4 IBIAS_A VREFA VDD 0 sense_ref
Rva VREFA VREF_A 150
Cva VREF_A 0 12f
Cvwa VREF_A 0 64f
Vmva VREF_A VREF_LA 0
Xba SAE_IN SAE_A VDD 0 ctl_buf
Csaea SAE_A 0 165f
Csaeoa SAE_A 0 232f
Vmsa SAE_A SAE_LA 0
Eina INA 0 RBL 0 1
Xa1 SAE_LA INA VREF_LA OPA1 ONA1 VDD 0 strongarm
Xa2 SAE_LA INA VREF_LA OPA2 ONA2 VDD 0 strongarm
Xa3 SAE_LA INA VREF_LA OPA3 ONA3 VDD 0 strongarm
Xa4 SAE_LA INA VREF_LA OPA4 ONA4 VDD 0 strongarm
Xa5 SAE_LA INA VREF_LA OPA5 ONA5 VDD 0 strongarm
Xa6 SAE_LA INA VREF_LA OPA6 ONA6 VDD 0 strongarm
Xa7 SAE_LA INA VREF_LA OPA7 ONA7 VDD 0 strongarm
Xa8 SAE_LA INA VREF_LA OPA8 ONA8 VDD 0 strongarm
Xa9 SAE_LA INA VREF_LA OPA9 ONA9 VDD 0 strongarm
* each output: one sense_latch input (about 1 fF)
Cpa1 OPA1 0 1f
Cna1 ONA1 0 1f
Cpa2 OPA2 0 1f
Cna2 ONA2 0 1f
Cpa3 OPA3 0 1f
Cna3 ONA3 0 1f
Cpa4 OPA4 0 1f
Cna4 ONA4 0 1f
Cpa5 OPA5 0 1f
Cna5 ONA5 0 1f
Cpa6 OPA6 0 1f
Cna6 ONA6 0 1f
Cpa7 OPA7 0 1f
Cna7 ONA7 0 1f
Cpa8 OPA8 0 1f
Cna8 ONA8 0 1f
Cpa9 OPA9 0 1f
Cna9 ONA9 0 1f
* copy group (B): strongarm_x9, nine latch inputs on each output
Ibb VDD IBIAS_B 10u
Xrefb T0 T1 T2 T3 T4 IBIAS_B VREFB VDD 0 sense_ref
Rvb VREFB VREF_B 150
Cvb VREF_B 0 12f
Cvwb VREF_B 0 64f
Vmvb VREF_B VREF_LB 0
Xbb SAE_IN SAE_B VDD 0 ctl_buf
Csaeb SAE_B 0 165f
Csaeob SAE_B 0 232f
Vmsb SAE_B SAE_LB 0
Einb INB 0 RBL 0 1
Xb SAE_LB INB VREF_LB OPB ONB VDD 0 strongarm_x9
Cpb OPB 0 9f
Cnb ONB 0 9f
.control
set num_threads=1
save v(SAE_A) v(SAE_B) v(VREF_A) v(VREF_B) v(OPA1) v(OPA9) v(OPB) v(INA)
+ i(Vmva) i(Vmvb) i(Vmsa) i(Vmsb)
let tstop = tstart + 4*tsen + 2.5*tp
tran 20p $&tstop 0 20p
let v10 = 0.1*vdd_v
let v50 = 0.5*vdd_v
let v90 = 0.9*vdd_v
let bad = 0
let eqv = 0
let eqs = 0
let evn = 0
let qvmax = 0
let qsmax = 0
let riseps = 0
* ones at senses 1, 4, 5 (INP below VREF: OUTP ends low)
compose ones values 1 0 0 1 1
let k = 1
while k le 5
  let m_ta = -1
  let m_tf = -1
  let m_tr9 = -1
  meas tran m_ta when v(SAE_A)=$&v10 rise=$&k
  meas tran m_tf when v(SAE_A)=$&v50 fall=$&k
  meas tran m_tr9 when v(SAE_A)=$&v90 rise=$&k
  if m_ta lt 0 or m_tf lt m_ta or m_tr9 lt m_ta
    echo "load_eq: FAILED: SAE edge of sense $&k not measured"
    let bad = 1
  else
    let m_tw0 = m_ta - 0.2n
    let m_qva = 1e30
    let m_qvb = 1e30
    let m_qsa = 1e30
    let m_qsb = 1e30
    let m_vna = -1
    let m_vnb = -1
    let m_opa = -1
    let m_opb = -1
    let m_opa9 = -1
    meas tran m_qva integ i(Vmva) from=$&m_tw0 to=$&m_tf
    meas tran m_qvb integ i(Vmvb) from=$&m_tw0 to=$&m_tf
    meas tran m_qsa integ i(Vmsa) from=$&m_tw0 to=$&m_tf
    meas tran m_qsb integ i(Vmsb) from=$&m_tw0 to=$&m_tf
    meas tran m_vna find v(VREF_A) at=$&m_tw0
    meas tran m_vnb find v(VREF_B) at=$&m_tw0
    let m_tq = m_tf - 0.1n
    meas tran m_opa find v(OPA1) at=$&m_tq
    meas tran m_opa9 find v(OPA9) at=$&m_tq
    meas tran m_opb find v(OPB) at=$&m_tq
    if m_qva gt 1e29 or m_qvb gt 1e29 or m_qsa gt 1e29 or m_qsb gt 1e29 or m_vna lt 0 or m_vnb lt 0 or m_opa lt 0 or m_opb lt 0 or m_opa9 lt 0
      echo "load_eq: FAILED: a measure of sense $&k did not run"
      let bad = 1
    else
      let m_want = ones[k-1]
      let m_high = 1 - m_want
      if (m_opa gt v50) ne m_high or (m_opa9 gt v50) ne m_high or (m_opb gt v50) ne m_high
        echo "load_eq: FAILED: wrong decision at sense $&k (one = $&m_want)"
        let bad = 1
      end
      let m_e1 = 100*abs(m_qvb - m_qva)/abs(m_qva)
      let m_e2 = 100*abs(m_qsb - m_qsa)/abs(m_qsa)
      echo "sense $&k: from VREF $&m_qva $&m_qvb C, from SAE $&m_qsa $&m_qsb C, VREF before $&m_vna $&m_vnb V"
      if m_e1 gt eqv
        let eqv = m_e1
      end
      if m_e2 gt eqs
        let eqs = m_e2
      end
      if k gt 1
        let m_e3 = 1000*abs(m_vnb - m_vna)
        if m_e3 gt evn
          let evn = m_e3
        end
      end
      if abs(m_qva) gt qvmax
        let qvmax = abs(m_qva)
      end
      if abs(m_qsa) gt qsmax
        let qsmax = abs(m_qsa)
      end
      if k eq 1
        let riseps = (m_tr9 - m_ta)*1e12
      end
    end
  end
  let k = k + 1
end
if bad gt 0
  let eqv = 1e6
  let eqs = 1e6
  let evn = 1e6
end
let qvf = qvmax*1e15
let qsf = qsmax*1e15
echo "q_vref_err_pct = $&eqv"
echo "q_sae_err_pct = $&eqs"
echo "vref_next_err_mv = $&evn"
echo "q_vref_fc = $&qvf"
echo "q_sae_fc = $&qsf"
echo "sae_rise_ps = $&riseps"
rusage totiter traniter tranpoints trantime
.endc
.end

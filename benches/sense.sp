* sense: read path timing of one column (StrongARM decision, RBL precharge, RD driver) and the RBL kick
*
* A. Decision: StrongARM + sense_latch + rd_driver on an RD bus of 8 drivers. INN = VREF = 0.8 VDD,
*    INP from an ideal source 50 mV below VREF (a stored one: Q is set 0 -> 1), then 50 mV above
*    (a zero: Q is reset 1 -> 0). SAE has 100 ps edges and stays high 5 ns (E5..E6).
*    sense_ns = the slower of SAE (50 %) to Q (50 %), set and reset.
*    RD: the bus carries 50 fF of wire, the DOUT flop's input (2 fF) and 8 rd_drivers. Another
*    driver holds RD at the opposite level; its RCS falls as this column's RCS rises.
*    rd_ns = the slower of RCS (50 %) to RD within 10 % of its final rail, rising and falling.
* B. Precharge: RBL with 20 gc3t cells (RWL, WWL low), 8 fF of wire, a StrongARM input in reset and
*    the rbl_precharge, fully discharged (.ic 0); PRE_N falls at 1 ns.
*    precharge_ns = PRE_N (50 %) to RBL at VDD - 10 mV. rbl_ff = charge drawn / VDD (the RBL's load).
* C. Kick: a StrongARM whose INP is an RBL like B's (20 cells, wire, precharge device off), floating
*    while SAE is high: an ideal switch (closed only while SAE < 0.3 V) sets it from a slow ramp
*    between decisions. INN is a stiff 0.8 VDD. The gate charge that the pair draws from the
*    floating RBL during the decision reads as a systematic offset: kick_mv = the RBL level above
*    VREF (set before SAE) at which the decision flips, mean of an up and a down ramp
*    (-80 .. +160 mV about VREF, 2.4 mV a decision). It is a property of the column (RBL capacitance against
*    the pair's gate charge, less the StrongARM's compensating dummies), common to all columns;
*    VREF's own kick (40 inputs on the decoupling) is not modelled here.
* Runs at the corner's supply and temperature, nominal devices (no mismatch).
* Every meas is checked; a failed one prints the figure as 1000 and says why.

.param vref = {0.8*vdd}
.param klo = -0.08 khi = 0.16

Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* ---------------- A. decision and RD ----------------
Vsae sae 0 PWL(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
Vinp inp 0 PWL(0 {vref-0.05} 15n {vref-0.05} 15.1n {vref+0.05})
XSA sae inp vref outp outn vdd 0 strongarm
XSL outp outn q vdd 0 sense_latch
.ic v(q)=0

* this column's driver: enabled 10..15 ns (Q = 1) and 30..35 ns (Q = 0)
Vrcsd rcsd 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0)
XRD q rcsd rd vdd 0 rd_driver
* the driver before it: Q = 0 until 10 ns, then Q = 1 from 26 to 30 ns
Vq1 qa 0 0
Vrc1 rcs1 0 PWL(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0)
XR1 qa rcs1 rd vdd 0 rd_driver
Vq2 qb 0 {vdd}
Vrc2 rcs2 0 PWL(0 0 26n 0 26.1n {vdd} 30n {vdd} 30.1n 0)
XR2 qb rcs2 rd vdd 0 rd_driver
* five idle drivers (RCS low), Q at either level
XR3 qa 0 rd vdd 0 rd_driver
XR4 qb 0 rd vdd 0 rd_driver
XR5 qa 0 rd vdd 0 rd_driver
XR6 qb 0 rd vdd 0 rd_driver
XR7 qa 0 rd vdd 0 rd_driver
* RD wire (upper end of 30..50 fF) and the DOUT flop's D input
Crdw rd 0 50f
Crdf rd 0 2f

* ---------------- B. precharge ----------------
Vpre pre_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Vpc vddpc 0 {vdd}
XPC pre_n rbl vddpc rbl_precharge
Vlo lo 0 0
XC1 lo lo lo rbl 0 gc3t
XC2 lo lo lo rbl 0 gc3t
XC3 lo lo lo rbl 0 gc3t
XC4 lo lo lo rbl 0 gc3t
XC5 lo lo lo rbl 0 gc3t
XC6 lo lo lo rbl 0 gc3t
XC7 lo lo lo rbl 0 gc3t
XC8 lo lo lo rbl 0 gc3t
XC9 lo lo lo rbl 0 gc3t
XC10 lo lo lo rbl 0 gc3t
XC11 lo lo lo rbl 0 gc3t
XC12 lo lo lo rbl 0 gc3t
XC13 lo lo lo rbl 0 gc3t
XC14 lo lo lo rbl 0 gc3t
XC15 lo lo lo rbl 0 gc3t
XC16 lo lo lo rbl 0 gc3t
XC17 lo lo lo rbl 0 gc3t
XC18 lo lo lo rbl 0 gc3t
XC19 lo lo lo rbl 0 gc3t
XC20 lo lo lo rbl 0 gc3t
* RBL wire: about 40 um of metal over 20 rows
Crblw rbl 0 8f
* the column's StrongARM input, in reset while precharging
XSB lo rbl vref ob1 ob2 vdd 0 strongarm
.ic v(rbl)=0

* ---------------- C. kick of the pair's gate charge on a floating RBL ----------------
Vsk saek 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Vrk rampk 0 PWL(0 {vref+klo} 10n {vref+klo} 210n {vref+khi} 410n {vref+klo} 414n {vref+klo})
Sk rampk rblk 0 saek swk
.model swk sw vt=-0.3 vh=0.05 ron=100 roff=1e13
XKP hi rblk vdd rbl_precharge
Vhi hi 0 {vdd}
XK1 lo lo lo rblk 0 gc3t
XK2 lo lo lo rblk 0 gc3t
XK3 lo lo lo rblk 0 gc3t
XK4 lo lo lo rblk 0 gc3t
XK5 lo lo lo rblk 0 gc3t
XK6 lo lo lo rblk 0 gc3t
XK7 lo lo lo rblk 0 gc3t
XK8 lo lo lo rblk 0 gc3t
XK9 lo lo lo rblk 0 gc3t
XK10 lo lo lo rblk 0 gc3t
XK11 lo lo lo rblk 0 gc3t
XK12 lo lo lo rblk 0 gc3t
XK13 lo lo lo rblk 0 gc3t
XK14 lo lo lo rblk 0 gc3t
XK15 lo lo lo rblk 0 gc3t
XK16 lo lo lo rblk 0 gc3t
XK17 lo lo lo rblk 0 gc3t
XK18 lo lo lo rblk 0 gc3t
XK19 lo lo lo rblk 0 gc3t
XK20 lo lo lo rblk 0 gc3t
Crblkw rblk 0 8f
XSK saek rblk vref okp okn vdd 0 strongarm
XLK okp okn qk vdd 0 sense_latch
.ic v(qk)={vdd}

.control
set num_threads=1
save v(sae) v(q) v(rcsd) v(rd) v(pre_n) v(rbl) i(vpc) v(vdd) v(saek) v(qk) v(rampk)
tran 20p 414n

let bad = 0
let vh = 0.5*v(vdd)[0]

* ---- A. decision ----
let ts1 = -1
let tq1 = -1
let ts2 = -1
let tq2 = -1
meas tran ts1 when v(sae)=vh rise=1
meas tran tq1 when v(q)=vh rise=1
meas tran ts2 when v(sae)=vh rise=2
meas tran tq2 when v(q)=vh fall=1
let set_ns = 1000
let rst_ns = 1000
if ts1 > 0
  if tq1 > 0
    let set_ns = (tq1 - ts1)*1e9
  end
end
if ts2 > 0
  if tq2 > 0
    let rst_ns = (tq2 - ts2)*1e9
  end
end
* Q must hold between the senses, and take no part in the RD test's glitches
let qh1 = -1
let qh2 = -1
meas tran qh1 find v(q) at=14n
meas tran qh2 find v(q) at=34n
if qh1 < 0.9*v(vdd)[0]
  echo "sense bench FAILED: Q did not hold 1 after the one was read"
  let set_ns = 1000
end
if qh2 < 0
  echo "sense bench FAILED: Q not measured at 34 ns"
  let rst_ns = 1000
end
if qh2 > 0.1*v(vdd)[0]
  echo "sense bench FAILED: Q did not hold 0 after the zero was read"
  let rst_ns = 1000
end
if set_ns > 999
  echo "sense bench FAILED: no set decision measured"
end
if rst_ns > 999
  echo "sense bench FAILED: no reset decision measured"
end
let sense_ns = set_ns
if rst_ns > sense_ns
  let sense_ns = rst_ns
end
echo "sense_set_ns = $&set_ns"
echo "sense_rst_ns = $&rst_ns"
echo "sense_ns = $&sense_ns"

* ---- A. RD ----
let tr1 = -1
let td1 = -1
let tr2 = -1
let td2 = -1
let v90 = 0.9*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
meas tran tr1 when v(rcsd)=vh rise=1
meas tran td1 when v(rd)=v90 rise=1 td=9n
meas tran tr2 when v(rcsd)=vh rise=2
meas tran td2 when v(rd)=v10 fall=1 td=29n
let rdr_ns = 1000
let rdf_ns = 1000
if tr1 > 0
  if td1 > tr1
    let rdr_ns = (td1 - tr1)*1e9
  end
end
if tr2 > 0
  if td2 > tr2
    let rdf_ns = (td2 - tr2)*1e9
  end
end
if rdr_ns > 999
  echo "sense bench FAILED: RD rise not measured"
end
if rdf_ns > 999
  echo "sense bench FAILED: RD fall not measured"
end
let rd_ns = rdr_ns
if rdf_ns > rd_ns
  let rd_ns = rdf_ns
end
echo "rd_rise_ns = $&rdr_ns"
echo "rd_fall_ns = $&rdf_ns"
echo "rd_ns = $&rd_ns"

* ---- B. precharge ----
let tp = -1
let tb = -1
let vtop = v(vdd)[0] - 0.01
meas tran tp when v(pre_n)=vh fall=1
meas tran tb when v(rbl)=vtop rise=1
let precharge_ns = 1000
if tp > 0
  if tb > tp
    let precharge_ns = (tb - tp)*1e9
  end
end
if precharge_ns > 999
  echo "sense bench FAILED: RBL did not reach VDD - 10 mV"
end
let qpc = 1e30
meas tran qpc integ i(vpc) from=0.5n to=9n
let rbl_ff = 1000
if qpc < 1e29
  let rbl_ff = -qpc/v(vdd)[0]*1e15
end
echo "precharge_ns = $&precharge_ns"
echo "rbl_ff = $&rbl_ff"

* ---- C. kick: decisions every 2 ns on a floating RBL ----
linearize v(qk) v(rampk) v(vdd)
let npts = length(v(qk))
let kbad = 0
let nup = 0
let ndn = 0
let trip_up = 1e30
let trip_dn = 1e30
let q_lo = -1
let q_hi = -1
let q_end = -1
let qprev = -1
let vprev = 0
let k = 0
while k < 205
  let ie = floor((1.05e-9 + k*2e-9)/20e-12 + 0.5)
  let iq = ie + 92
  if iq < npts
    let vdk = v(rampk)[ie] - 0.8*v(vdd)[ie]
    let qd = 0
    if v(qk)[iq] > 0.5*v(vdd)[iq]
      let qd = 1
    end
    if k = 4
      let q_lo = qd
    end
    if k = 104
      let q_hi = qd
    end
    if k = 204
      let q_end = qd
    end
    if k > 0
      if qprev = 1
        if qd = 0
          if k < 105
            let nup = nup + 1
            let trip_up = (vdk + vprev)/2
          else
            let ndn = ndn + 10
          end
        end
      else
        if qd = 1
          if k > 104
            let ndn = ndn + 1
            let trip_dn = (vdk + vprev)/2
          else
            let nup = nup + 10
          end
        end
      end
    end
    let qprev = qd
    let vprev = vdk
  else
    let kbad = 1
  end
  let k = k + 1
end
if q_lo <> 1
  echo "sense bench FAILED: kick: a floating RBL 80 mV below VREF did not read as a one"
  let kbad = 1
end
if q_hi <> 0
  echo "sense bench FAILED: kick: a floating RBL 160 mV above VREF did not read as a zero"
  let kbad = 1
end
if q_end <> 1
  echo "sense bench FAILED: kick: no one read at the end of the down ramp"
  let kbad = 1
end
if nup <> 1
  echo "sense bench FAILED: kick: the up ramp did not flip Q exactly once (code $&nup)"
  let kbad = 1
end
if ndn <> 1
  echo "sense bench FAILED: kick: the down ramp did not flip Q exactly once (code $&ndn)"
  let kbad = 1
end
if kbad = 0
  let kick_mv = (trip_up + trip_dn)/2*1000
else
  let kick_mv = 1000
end
echo "kick_mv = $&kick_mv"
.endc
.end

poplar-line wl_driver bench: wordline driver into 40 cells and its wire, far-end edges
* Two wl_drivers, SEL high, EN a pulse (ideal, 100 ps edges, as a timing flop's output):
*   XDW drives a write wordline: 40 gc3t WWL pins (MW gates), WBLs alternating 0 and VDD;
*   XDR drives a read wordline: 40 gc3t RWL pins (MR gates), RBL at VDD (precharged), every
*   other cell holding a one (SN = 0.8 V from .ic, its MS on), the rest zeros.
* Wire: 40 segments of rseg = 5 ohm and cseg = 1 fF, one cell at the end of each: a wordline of
*   200 um of met1 across 40 columns of about 4.8 um (192 um) plus the run to the driver, at
*   1 ohm/um (0.14 um width at the high sheet resistance, with vias) and 0.2 fF/um: 200 ohm, 40 fF.
* Prints at the far end (node 40): wl_rise_ps and wl_fall_ps (10-90 %, the worse of the two lines),
*   each line's own (wwl_rise_ps, wwl_fall_ps, rwl_rise_ps, rwl_fall_ps), and wl_delay_ps
*   (EN's 50 % to the far end's 50 %, rising, the worse line).
.param rseg=5
.param cseg=1f
.csparam vddc={vdd}

Vdd VDD 0 {vdd}
Ven EN 0 PWL(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
Vwb1 WB1 0 {vdd}
Vwb0 WB0 0 0
XDW VDD EN w0 VDD 0 wl_driver
XDR VDD EN r0 VDD 0 wl_driver
Rw1 w0 w1 {rseg}
Cw1 w1 0 {cseg}
Rw2 w1 w2 {rseg}
Cw2 w2 0 {cseg}
Rw3 w2 w3 {rseg}
Cw3 w3 0 {cseg}
Rw4 w3 w4 {rseg}
Cw4 w4 0 {cseg}
Rw5 w4 w5 {rseg}
Cw5 w5 0 {cseg}
Rw6 w5 w6 {rseg}
Cw6 w6 0 {cseg}
Rw7 w6 w7 {rseg}
Cw7 w7 0 {cseg}
Rw8 w7 w8 {rseg}
Cw8 w8 0 {cseg}
Rw9 w8 w9 {rseg}
Cw9 w9 0 {cseg}
Rw10 w9 w10 {rseg}
Cw10 w10 0 {cseg}
Rw11 w10 w11 {rseg}
Cw11 w11 0 {cseg}
Rw12 w11 w12 {rseg}
Cw12 w12 0 {cseg}
Rw13 w12 w13 {rseg}
Cw13 w13 0 {cseg}
Rw14 w13 w14 {rseg}
Cw14 w14 0 {cseg}
Rw15 w14 w15 {rseg}
Cw15 w15 0 {cseg}
Rw16 w15 w16 {rseg}
Cw16 w16 0 {cseg}
Rw17 w16 w17 {rseg}
Cw17 w17 0 {cseg}
Rw18 w17 w18 {rseg}
Cw18 w18 0 {cseg}
Rw19 w18 w19 {rseg}
Cw19 w19 0 {cseg}
Rw20 w19 w20 {rseg}
Cw20 w20 0 {cseg}
Rw21 w20 w21 {rseg}
Cw21 w21 0 {cseg}
Rw22 w21 w22 {rseg}
Cw22 w22 0 {cseg}
Rw23 w22 w23 {rseg}
Cw23 w23 0 {cseg}
Rw24 w23 w24 {rseg}
Cw24 w24 0 {cseg}
Rw25 w24 w25 {rseg}
Cw25 w25 0 {cseg}
Rw26 w25 w26 {rseg}
Cw26 w26 0 {cseg}
Rw27 w26 w27 {rseg}
Cw27 w27 0 {cseg}
Rw28 w27 w28 {rseg}
Cw28 w28 0 {cseg}
Rw29 w28 w29 {rseg}
Cw29 w29 0 {cseg}
Rw30 w29 w30 {rseg}
Cw30 w30 0 {cseg}
Rw31 w30 w31 {rseg}
Cw31 w31 0 {cseg}
Rw32 w31 w32 {rseg}
Cw32 w32 0 {cseg}
Rw33 w32 w33 {rseg}
Cw33 w33 0 {cseg}
Rw34 w33 w34 {rseg}
Cw34 w34 0 {cseg}
Rw35 w34 w35 {rseg}
Cw35 w35 0 {cseg}
Rw36 w35 w36 {rseg}
Cw36 w36 0 {cseg}
Rw37 w36 w37 {rseg}
Cw37 w37 0 {cseg}
Rw38 w37 w38 {rseg}
Cw38 w38 0 {cseg}
Rw39 w38 w39 {rseg}
Cw39 w39 0 {cseg}
Rw40 w39 w40 {rseg}
Cw40 w40 0 {cseg}
Rr1 r0 r1 {rseg}
Cr1 r1 0 {cseg}
Rr2 r1 r2 {rseg}
Cr2 r2 0 {cseg}
Rr3 r2 r3 {rseg}
Cr3 r3 0 {cseg}
Rr4 r3 r4 {rseg}
Cr4 r4 0 {cseg}
Rr5 r4 r5 {rseg}
Cr5 r5 0 {cseg}
Rr6 r5 r6 {rseg}
Cr6 r6 0 {cseg}
Rr7 r6 r7 {rseg}
Cr7 r7 0 {cseg}
Rr8 r7 r8 {rseg}
Cr8 r8 0 {cseg}
Rr9 r8 r9 {rseg}
Cr9 r9 0 {cseg}
Rr10 r9 r10 {rseg}
Cr10 r10 0 {cseg}
Rr11 r10 r11 {rseg}
Cr11 r11 0 {cseg}
Rr12 r11 r12 {rseg}
Cr12 r12 0 {cseg}
Rr13 r12 r13 {rseg}
Cr13 r13 0 {cseg}
Rr14 r13 r14 {rseg}
Cr14 r14 0 {cseg}
Rr15 r14 r15 {rseg}
Cr15 r15 0 {cseg}
Rr16 r15 r16 {rseg}
Cr16 r16 0 {cseg}
Rr17 r16 r17 {rseg}
Cr17 r17 0 {cseg}
Rr18 r17 r18 {rseg}
Cr18 r18 0 {cseg}
Rr19 r18 r19 {rseg}
Cr19 r19 0 {cseg}
Rr20 r19 r20 {rseg}
Cr20 r20 0 {cseg}
Rr21 r20 r21 {rseg}
Cr21 r21 0 {cseg}
Rr22 r21 r22 {rseg}
Cr22 r22 0 {cseg}
Rr23 r22 r23 {rseg}
Cr23 r23 0 {cseg}
Rr24 r23 r24 {rseg}
Cr24 r24 0 {cseg}
Rr25 r24 r25 {rseg}
Cr25 r25 0 {cseg}
Rr26 r25 r26 {rseg}
Cr26 r26 0 {cseg}
Rr27 r26 r27 {rseg}
Cr27 r27 0 {cseg}
Rr28 r27 r28 {rseg}
Cr28 r28 0 {cseg}
Rr29 r28 r29 {rseg}
Cr29 r29 0 {cseg}
Rr30 r29 r30 {rseg}
Cr30 r30 0 {cseg}
Rr31 r30 r31 {rseg}
Cr31 r31 0 {cseg}
Rr32 r31 r32 {rseg}
Cr32 r32 0 {cseg}
Rr33 r32 r33 {rseg}
Cr33 r33 0 {cseg}
Rr34 r33 r34 {rseg}
Cr34 r34 0 {cseg}
Rr35 r34 r35 {rseg}
Cr35 r35 0 {cseg}
Rr36 r35 r36 {rseg}
Cr36 r36 0 {cseg}
Rr37 r36 r37 {rseg}
Cr37 r37 0 {cseg}
Rr38 r37 r38 {rseg}
Cr38 r38 0 {cseg}
Rr39 r38 r39 {rseg}
Cr39 r39 0 {cseg}
Rr40 r39 r40 {rseg}
Cr40 r40 0 {cseg}
Xcw1 w1 WB1 0 VDD 0 gc3t
Xcw2 w2 WB0 0 VDD 0 gc3t
Xcw3 w3 WB1 0 VDD 0 gc3t
Xcw4 w4 WB0 0 VDD 0 gc3t
Xcw5 w5 WB1 0 VDD 0 gc3t
Xcw6 w6 WB0 0 VDD 0 gc3t
Xcw7 w7 WB1 0 VDD 0 gc3t
Xcw8 w8 WB0 0 VDD 0 gc3t
Xcw9 w9 WB1 0 VDD 0 gc3t
Xcw10 w10 WB0 0 VDD 0 gc3t
Xcw11 w11 WB1 0 VDD 0 gc3t
Xcw12 w12 WB0 0 VDD 0 gc3t
Xcw13 w13 WB1 0 VDD 0 gc3t
Xcw14 w14 WB0 0 VDD 0 gc3t
Xcw15 w15 WB1 0 VDD 0 gc3t
Xcw16 w16 WB0 0 VDD 0 gc3t
Xcw17 w17 WB1 0 VDD 0 gc3t
Xcw18 w18 WB0 0 VDD 0 gc3t
Xcw19 w19 WB1 0 VDD 0 gc3t
Xcw20 w20 WB0 0 VDD 0 gc3t
Xcw21 w21 WB1 0 VDD 0 gc3t
Xcw22 w22 WB0 0 VDD 0 gc3t
Xcw23 w23 WB1 0 VDD 0 gc3t
Xcw24 w24 WB0 0 VDD 0 gc3t
Xcw25 w25 WB1 0 VDD 0 gc3t
Xcw26 w26 WB0 0 VDD 0 gc3t
Xcw27 w27 WB1 0 VDD 0 gc3t
Xcw28 w28 WB0 0 VDD 0 gc3t
Xcw29 w29 WB1 0 VDD 0 gc3t
Xcw30 w30 WB0 0 VDD 0 gc3t
Xcw31 w31 WB1 0 VDD 0 gc3t
Xcw32 w32 WB0 0 VDD 0 gc3t
Xcw33 w33 WB1 0 VDD 0 gc3t
Xcw34 w34 WB0 0 VDD 0 gc3t
Xcw35 w35 WB1 0 VDD 0 gc3t
Xcw36 w36 WB0 0 VDD 0 gc3t
Xcw37 w37 WB1 0 VDD 0 gc3t
Xcw38 w38 WB0 0 VDD 0 gc3t
Xcw39 w39 WB1 0 VDD 0 gc3t
Xcw40 w40 WB0 0 VDD 0 gc3t
Xcr1 0 0 r1 VDD 0 gc3t
Xcr2 0 0 r2 VDD 0 gc3t
Xcr3 0 0 r3 VDD 0 gc3t
Xcr4 0 0 r4 VDD 0 gc3t
Xcr5 0 0 r5 VDD 0 gc3t
Xcr6 0 0 r6 VDD 0 gc3t
Xcr7 0 0 r7 VDD 0 gc3t
Xcr8 0 0 r8 VDD 0 gc3t
Xcr9 0 0 r9 VDD 0 gc3t
Xcr10 0 0 r10 VDD 0 gc3t
Xcr11 0 0 r11 VDD 0 gc3t
Xcr12 0 0 r12 VDD 0 gc3t
Xcr13 0 0 r13 VDD 0 gc3t
Xcr14 0 0 r14 VDD 0 gc3t
Xcr15 0 0 r15 VDD 0 gc3t
Xcr16 0 0 r16 VDD 0 gc3t
Xcr17 0 0 r17 VDD 0 gc3t
Xcr18 0 0 r18 VDD 0 gc3t
Xcr19 0 0 r19 VDD 0 gc3t
Xcr20 0 0 r20 VDD 0 gc3t
Xcr21 0 0 r21 VDD 0 gc3t
Xcr22 0 0 r22 VDD 0 gc3t
Xcr23 0 0 r23 VDD 0 gc3t
Xcr24 0 0 r24 VDD 0 gc3t
Xcr25 0 0 r25 VDD 0 gc3t
Xcr26 0 0 r26 VDD 0 gc3t
Xcr27 0 0 r27 VDD 0 gc3t
Xcr28 0 0 r28 VDD 0 gc3t
Xcr29 0 0 r29 VDD 0 gc3t
Xcr30 0 0 r30 VDD 0 gc3t
Xcr31 0 0 r31 VDD 0 gc3t
Xcr32 0 0 r32 VDD 0 gc3t
Xcr33 0 0 r33 VDD 0 gc3t
Xcr34 0 0 r34 VDD 0 gc3t
Xcr35 0 0 r35 VDD 0 gc3t
Xcr36 0 0 r36 VDD 0 gc3t
Xcr37 0 0 r37 VDD 0 gc3t
Xcr38 0 0 r38 VDD 0 gc3t
Xcr39 0 0 r39 VDD 0 gc3t
Xcr40 0 0 r40 VDD 0 gc3t
.ic v(xcr1.sn)=0.8 v(xcr3.sn)=0.8 v(xcr5.sn)=0.8 v(xcr7.sn)=0.8 v(xcr9.sn)=0.8 v(xcr11.sn)=0.8 v(xcr13.sn)=0.8 v(xcr15.sn)=0.8 v(xcr17.sn)=0.8 v(xcr19.sn)=0.8 v(xcr21.sn)=0.8 v(xcr23.sn)=0.8 v(xcr25.sn)=0.8 v(xcr27.sn)=0.8 v(xcr29.sn)=0.8 v(xcr31.sn)=0.8 v(xcr33.sn)=0.8 v(xcr35.sn)=0.8 v(xcr37.sn)=0.8 v(xcr39.sn)=0.8

.control
set num_threads=1
save v(en) v(w40) v(r40)
tran 2p 10n
let v10 = 0.1*vddc
let v50 = 0.5*vddc
let v90 = 0.9*vddc
let ten = -1
let wr10 = -1
let wr90 = -1
let wf90 = -1
let wf10 = -1
let wr50 = -1
let rr10 = -1
let rr90 = -1
let rf90 = -1
let rf10 = -1
let rr50 = -1
meas tran ten when v(en)=$&v50 rise=1
meas tran wr10 when v(w40)=$&v10 rise=1
meas tran wr50 when v(w40)=$&v50 rise=1
meas tran wr90 when v(w40)=$&v90 rise=1
meas tran wf90 when v(w40)=$&v90 fall=1
meas tran wf10 when v(w40)=$&v10 fall=1
meas tran rr10 when v(r40)=$&v10 rise=1
meas tran rr50 when v(r40)=$&v50 rise=1
meas tran rr90 when v(r40)=$&v90 rise=1
meas tran rf90 when v(r40)=$&v90 fall=1
meas tran rf10 when v(r40)=$&v10 fall=1
let nfail = (ten lt 0) + (wr10 lt 0) + (wr50 lt 0) + (wr90 lt 0) + (wf90 lt 0) + (wf10 lt 0) + (rr10 lt 0) + (rr50 lt 0) + (rr90 lt 0) + (rf90 lt 0) + (rf10 lt 0)
if nfail > 0
  echo "ERROR: $&nfail measures failed (a wordline that never crossed a level fails here)"
  let wl_rise_ps = 1e6
  let wl_fall_ps = 1e6
  let wl_delay_ps = 1e6
else
  let wwl_rise_ps = 1e12*(wr90 - wr10)
  let wwl_fall_ps = 1e12*(wf10 - wf90)
  let rwl_rise_ps = 1e12*(rr90 - rr10)
  let rwl_fall_ps = 1e12*(rf10 - rf90)
  let wl_rise_ps = max(wwl_rise_ps, rwl_rise_ps)
  let wl_fall_ps = max(wwl_fall_ps, rwl_fall_ps)
  let wl_delay_ps = 1e12*(max(wr50, rr50) - ten)
  echo "wwl_rise_ps = $&wwl_rise_ps"
  echo "wwl_fall_ps = $&wwl_fall_ps"
  echo "rwl_rise_ps = $&rwl_rise_ps"
  echo "rwl_fall_ps = $&rwl_fall_ps"
end
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "wl_delay_ps = $&wl_delay_ps"
.endc
.end

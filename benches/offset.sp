* offset: StrongARM input offset from one slow up-and-down ramp (one transient, no reset per step)
*
* One sample = one seeded mismatch draw (signoff sets the seed; the draw holds for the whole run).
* INN sits at 0.8 VDD (a realistic VREF); INP = INN + a differential ramp from -40 mV to +40 mV
* over 200 ns and back over 200 ns. SAE is clocked every 2 ns (0.9 ns high), so each direction
* holds 100 decisions 0.8 mV apart, and the ramp moves 0.04 mV during a decision. The output
* latch (sense_latch) is read just before each SAE edge. Going up, Q flips 1 -> 0 once (INP now
* reads above INN); going down, 0 -> 1 once. The trip point of a direction is the midpoint of the
* differential input at the last SAE before and the first SAE after the flip; the offset of the
* sample is the mean of the two trip points (hysteresis cancels), signed as INP - INN at the trip.
*
* Checks (any failure prints offset_mv = 1000, an obviously failing value, and says why):
*   Q = 1 at the bottom before the ramp, 0 at the top, 1 at the end; exactly one flip each way;
*   every meas ran (sentinels).
* The log also shows the threshold voltages of the two input devices (XM1 on INP, XM2 on INN),
* taken at the end of the first evaluation, where both sit at VDS = 0 with the same source.

.param vcm = {0.8*vdd}
.param amp = 0.04

Vdd  vdd 0 {vdd}
* SAE: first rise at 1 ns, 100 ps edges, 0.9 ns high, period 2 ns
Vsae sae 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
Vinn inn 0 {vcm}
Vinp inp 0 PWL(0 {vcm-amp} 10n {vcm-amp} 210n {vcm+amp} 410n {vcm-amp} 414n {vcm-amp})

XSA sae inp inn outp outn vdd 0 strongarm
XSL outp outn q vdd 0 sense_latch
* defined start for the latch
.ic v(q)=0

.control
set num_threads=1
save v(q) v(inp) v(inn) v(vdd) @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xsa.xm2.msky130_fd_pr__nfet_01v8[vth]
* step ceiling 50 ps (tstep alone held every step to 10 ps); the latch's decision steps are
* set by the truncation error: sigma of 20 samples 5.39 against 5.32 mV at 10 ps (note 94)
tran 10p 412n 0 50p
* a uniform 10 ps grid; all the work below is done in this plot
linearize v(q) v(inp) v(inn) v(vdd) @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xsa.xm2.msky130_fd_pr__nfet_01v8[vth]

let bad = 0

* --- input pair thresholds at the end of the first evaluation (t = 1.8 ns) ---
let vth1 = 1e30
let vth2 = 1e30
meas tran vth1 find @m.xsa.xm1.msky130_fd_pr__nfet_01v8[vth] at=1.8n
meas tran vth2 find @m.xsa.xm2.msky130_fd_pr__nfet_01v8[vth] at=1.8n
if vth1 > 1e29
  echo "offset bench FAILED: vth of XM1 not measured"
  let bad = 1
end
if vth2 > 1e29
  echo "offset bench FAILED: vth of XM2 not measured"
  let bad = 1
end
let vth_inp_mv = vth1*1000
let vth_inn_mv = vth2*1000
let dvth_mv = (vth1 - vth2)*1000
echo "vth_inp_mv = $&vth_inp_mv"
echo "vth_inn_mv = $&vth_inn_mv"
echo "dvth_mv = $&dvth_mv"

* --- one decision per SAE edge: differential input at SAE mid-rise, Q just before the next edge ---
let npts = length(v(q))
let nup = 0
let ndn = 0
let trip_up = 1e30
let trip_dn = 1e30
let q_bottom = -1
let q_top = -1
let q_end = -1
let qprev = -1
let vprev = 0
let k = 0
while k < 205
  let ie = floor((1.05e-9 + k*2e-9)/10e-12 + 0.5)
  let iq = ie + 185
  if iq < npts
    let vdk = v(inp)[ie] - v(inn)[ie]
    let qk = 0
    if v(q)[iq] > 0.5*v(vdd)[iq]
      let qk = 1
    end
    if k = 4
      let q_bottom = qk
    end
    if k = 104
      let q_top = qk
    end
    if k = 204
      let q_end = qk
    end
    if k > 0
      if qprev = 1
        if qk = 0
          if k < 105
            let nup = nup + 1
            let trip_up = (vdk + vprev)/2
          else
            let ndn = ndn + 10
          end
        end
      else
        if qk = 1
          if k > 104
            let ndn = ndn + 1
            let trip_dn = (vdk + vprev)/2
          else
            let nup = nup + 10
          end
        end
      end
    end
    let qprev = qk
    let vprev = vdk
  else
    echo "offset bench FAILED: sample index beyond the transient"
    let bad = 1
  end
  let k = k + 1
end

if q_bottom <> 1
  echo "offset bench FAILED: Q is not 1 at -40 mV (offset beyond the ramp, or no decision)"
  let bad = 1
end
if q_top <> 0
  echo "offset bench FAILED: Q is not 0 at +40 mV (offset beyond the ramp, or no decision)"
  let bad = 1
end
if q_end <> 1
  echo "offset bench FAILED: Q is not 1 back at -40 mV"
  let bad = 1
end
if nup <> 1
  echo "offset bench FAILED: the up ramp did not flip Q exactly once (code $&nup)"
  let bad = 1
end
if ndn <> 1
  echo "offset bench FAILED: the down ramp did not flip Q exactly once (code $&ndn)"
  let bad = 1
end

if bad = 0
  let up_mv = trip_up*1000
  let dn_mv = trip_dn*1000
  let offset_mv = (trip_up + trip_dn)/2*1000
  let hyst_mv = (trip_up - trip_dn)*1000
  echo "trip_up_mv = $&up_mv"
  echo "trip_dn_mv = $&dn_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = 1000"
end
.endc
.end

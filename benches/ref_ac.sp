poplar-line ref_ac: sense reference follower, loop gain at both trim ends, tap error over all codes
* Two copies of the reference from the same cells, fed from the same trim sources:
* 1. Xsr, the level cells/levels/sense_ref.spice as the macro uses it (follower closed, its own
*    decap), unloaded (its load is gates: no DC current). The DC sweep of all 32 codes reads
*    VREF - TAP on it, and the supply power is read on it (source Vdd: ladder + OTA).
* 2. The loop-gain copy: ref_ladder + ref_ota + ref_decap (the same decap subcircuit that sense_ref
*    uses) with the follower's feedback broken for AC between the OTA output VA and its INN gate FB:
*    Lbrk (1 GH: its reactance stays far above the OTA's output resistance down to 1 Hz, note 73)
*    closes the loop at DC, so the operating point is the closed follower's, and Cbrk
*    (1 F) drives FB from Vinj for AC. The break is at a gate: the output side loses only M2's
*    gate capacitance (0.33 pF, and bootstrapped by the tail in the closed loop) beside 12 pF of
*    decap and the StrongARMs. Loop gain T = -v(va)/v(fb); phase margin = 180 + phase(T) where
*    |T| = 1. VA drives the VREF wiring and the 80 StrongARMs of both halves.
* VREF wiring (pre-layout estimate): per half a 150 ohm / 12 fF feed from the reference (the
* macro level's figure), then across the half's 40 columns (about 180 um of met2, 1 ohm and
* 0.15 fF per um) in 4 segments of 45 ohm and 7 fF, 10 StrongARMs at the end of each segment.
* StrongARMs: cells/strongarm.spice, INN on VREF, INP at VDD, SAE low (idle, reset state), so
* their real gate and overlap capacitance loads VREF.
* IBIAS: 10 uA from separate sources (Vib, Vibl): the bias generator is outside the macro, so
* ref_uw counts the ladder and the OTA only (the 10 uA would add 18 uW at 1.80 V).
* Prints: pm_deg (the smaller of code 0 and code 31), ugb_mhz (the lower of the two ends),
* tap_err_mv (largest |VREF - TAP| over the 32 codes, on both copies), ref_uw (supply power of
* ladder + OTA at code 16, averaged over a transient; it does not depend on the code).
* Each measure is checked: a failed one prints a failing value (pm_deg = -999, tap_err_mv = 999,
* ref_uw = 9999) and says why.
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/load_copies.spice

Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}
Vib VDDB 0 {vdd}
Ib VDDB IBIAS 10u
Vibl VDDBL 0 {vdd}
Ibl VDDBL IBIASL 10u
* trim bits, full-swing CMOS levels; the control section sets the code
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0

* 1. the level itself
Xsr T0 T1 T2 T3 T4 IBIAS VREF VDD 0 sense_ref

* 2. loop-gain copy, loop broken at the follower's INN gate
Xlad T0 T1 T2 T3 T4 TAPL VDDA 0 ref_ladder
Xota TAPL FB VA IBIASL VDDA 0 ref_ota
Xdec VA 0 ref_decap
Lbrk VA FB 1e9
Cbrk FB INJ 1
Vinj INJ 0 dc 0 ac 1

* VREF wiring, half E
Rfe VA VE0 150
Cfe VE0 0 12f
Re1 VE0 VE1 45
Ce1 VE1 0 7f
Re2 VE1 VE2 45
Ce2 VE2 0 7f
Re3 VE2 VE3 45
Ce3 VE3 0 7f
Re4 VE3 VE4 45
Ce4 VE4 0 7f
* VREF wiring, half O
Rfo VA VO0 150
Cfo VO0 0 12f
Ro1 VO0 VO1 45
Co1 VO1 0 7f
Ro2 VO1 VO2 45
Co2 VO2 0 7f
Ro3 VO2 VO3 45
Co3 VO3 0 7f
Ro4 VO3 VO4 45
Co4 VO4 0 7f

* the 80 StrongARMs: SAE low, INP at VDD, INN on the wire; the ten at each segment as one load
* copy (strongarm_x10: m=10 on each kit device line, cells/levels/load_copies.spice, R24)
Vsae SAE 0 0
XSE1 SAE VDDA VE1 OPE1 ONE1 VDDA 0 strongarm_x10
XSE2 SAE VDDA VE2 OPE2 ONE2 VDDA 0 strongarm_x10
XSE3 SAE VDDA VE3 OPE3 ONE3 VDDA 0 strongarm_x10
XSE4 SAE VDDA VE4 OPE4 ONE4 VDDA 0 strongarm_x10
XSO1 SAE VDDA VO1 OPO1 ONO1 VDDA 0 strongarm_x10
XSO2 SAE VDDA VO2 OPO2 ONO2 VDDA 0 strongarm_x10
XSO3 SAE VDDA VO3 OPO3 ONO3 VDDA 0 strongarm_x10
XSO4 SAE VDDA VO4 OPO4 ONO4 VDDA 0 strongarm_x10

.control
set num_threads=1
option noinit
save v(va) v(fb) v(tapl) v(vref) v(xsr.tap) v(vdd) i(vdd)
* --- supply value for the trim levels
op
let vsup = v(vdd)
set vs = "$&vsup"

* --- loop gain at code 0 and code 31 (state kept in shell variables: every analysis makes a new plot)
set pmmin = 999
set ugbmin = 1e12
foreach code 0 31
  let b = $code
  alter vt0 dc = (b % 2) * $vs
  alter vt1 dc = (floor(b/2) % 2) * $vs
  alter vt2 dc = (floor(b/4) % 2) * $vs
  alter vt3 dc = (floor(b/8) % 2) * $vs
  alter vt4 dc = (floor(b/16) % 2) * $vs
  ac dec 50 1 1g
  let tl = -v(va)/v(fb)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let fu = -1
  let phu = -999
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let t0db = tdb[0]
  let ph0 = tph[0]
  let pm = 180 + phu
  if fu < 1e3
    echo "code $code: no unity-gain crossing of the loop gain (meas failed)"
    let pm = -999
  end
  if t0db < 20
    echo "code $code: loop gain at 1 Hz below 20 dB (operating point suspect)"
    let pm = -999
  end
  if abs(ph0) > 5
    echo "code $code: loop phase at 1 Hz not near 0 deg (break or unwrap wrong)"
    let pm = -999
  end
  let fumhz = fu/1e6
  echo "code $code: loop gain at 1 Hz $&t0db dB, unity gain at $&fumhz MHz, phase margin $&pm deg"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  if fumhz < $ugbmin
    set ugbmin = "$&fumhz"
  end
end
echo "pm_deg = $pmmin"
echo "ugb_mhz = $ugbmin"

* --- DC: all 32 codes, VREF against TAP on both copies
set errmax = 0
set tapprev = 0
set tapok = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b = $c
  alter vt0 dc = (b % 2) * $vs
  alter vt1 dc = (floor(b/2) % 2) * $vs
  alter vt2 dc = (floor(b/4) % 2) * $vs
  alter vt3 dc = (floor(b/8) % 2) * $vs
  alter vt4 dc = (floor(b/16) % 2) * $vs
  let tap = -1
  op
  let tap = v(xsr.tap)
  let e1 = 1000*(v(vref) - v(xsr.tap))
  let e2 = 1000*(v(va) - v(tapl))
  let ratio = tap/v(vdd)
  let want = (99 + $c)/141
  if abs(ratio - want) > 0.001
    echo "code $c: TAP/VDD = $&ratio, the ladder gives $&want: wrong tap or a failed operating point"
    set tapok = 0
  end
  if tap < $tapprev + 0.004*$vs
    echo "code $c: TAP did not rise a step above the previous code (failed operating point?)"
    set tapok = 0
  end
  set tapprev = "$&tap"
  echo "code $c: TAP $&tap V, VREF-TAP $&e1 mV (level), $&e2 mV (loaded copy)"
  let ea = abs(e1)
  if abs(e2) > ea
    let ea = abs(e2)
  end
  if ea > $errmax
    set errmax = "$&ea"
  end
end
if $tapok = 0
  set errmax = 999
end
echo "tap_err_mv = $errmax"

* --- supply power of ladder + OTA (level copy, source Vdd) from a transient at code 16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vs
tran 20n 4u
let iavg = 1
let vrefend = -1
let tapend = 1
meas tran iavg avg i(vdd) from=2u to=4u
meas tran vrefend find v(vref) at=4u
meas tran tapend find v(xsr.tap) at=4u
let puw = -iavg * $vs * 1e6
if iavg > 0
  echo "supply current measure failed or has the wrong sign"
  let puw = 9999
end
if abs(vrefend - tapend) > 0.01
  echo "transient: VREF not on its tap at 4 us (failed start?)"
  let puw = 9999
end
echo "ref_uw = $&puw"
.endc
.end

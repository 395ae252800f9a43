# poplar-line: the blocks' derivations

This file holds the derivations of the blocks in `cells/`: how each device got its size, with the
figures and where each came from. Each `cells/` file opens with its title and ports and names the
reason for each device's size in one short line; the working behind that line is here, one
section a block. Figures name the bench or run they come from; "throwaway" runs are operating
points or sweeps of the kit's devices that no bench in the tree repeats.

## gc3t

3T dual-port gain cell, all nfet_01v8. MW (gate WWL) writes WBL onto the storage node SN; MS
(gate SN, source VSS) is the storage and read device; MR (gate RWL) connects MS's drain X to RBL.
A stored one (SN high) discharges the precharged RBL.

A one is stored at VDD - Vt(MW, with body effect), less the feedthrough of WWL and WBL: 0.83 V at
fs, 0.84 V at ss, 1.34 V at ff (benches/cell.sp).

The sizes are set by the worst of the macro's 1,600 cells (benches/weak_cell.py, note 51). The
kit's threshold sigma is 3.356 mV um / sqrt(W L) times a size factor (4.15 at 0.42/0.15), and the
worst of 1,600 is 3.227 sigma. With MS and MR nominal, a one misreads at fs once MW's threshold is
about 90 mV high, so MW is sized for its sigma, and MS with it.

Gate area: about 0.15 + 0.44 + 0.06 um2 (MW, MS, MR); the cell fits the 6 um2 budget.
Diffusion: a = w x 0.29 um where contacted, w x 0.21 um on the uncontacted node X.

**MW, 1.0/0.15** (write device). Sized for mismatch: 20.4 mV threshold sigma (size factor 2.36),
66 mV at the worst of 1,600; at 0.42/0.15 it was 55.4 mV and 179 mV, which wrote the weak cell's
one too low to read at ss and fs. The wider device also has a lower threshold in the kit
(narrow-width effect), so a nominal one is 0.83 V at fs against 0.77 V at 0.42/0.15. It is short
so that the one stays high. Its leakage with the one on SN and WBL at 0 (ff, 85 C) droops a one
4.7 mV per 0.76 us line and 12.3 mV at 2 us (budgets 150 mV and 350 mV). Costs: its overlap and
drain load WWL and WBL (wl_driver bench at ss: WWL rise 243 ps against 178 ps; wbl_latch bench at
ss: write 0.44 ns against 0.39 ns, of 1.2 ns).

**MS, 1.26/0.35** (storage and read device). At the weak one (Vgs about 0.8 V, fs, -20 C) MS
conducts near threshold, where RBL's fall in 5 ns is steep in its threshold: 1.26 um gives 1.5x
the current of 0.84 um and 7.75 mV threshold sigma (size factor 1.53), 25 mV at the worst of 1,600
against 35 mV at 0.84/0.35. With MW at 1.0/0.15 and a 0.84/0.35 MS, the worst cell read its one
at fs by only 2 mV (weak_cell bench); with this MS by 734 mV (before XC1 of the StrongARM doubled
RBL's capacitance; 248 mV at fs with it, 218 mV after the 30 mV offset allowance). The long
channel gains at the slow corners (note 20: 0.84/0.35 gives 1.4x the current of 0.84/0.15 at fs;
at tt it is 0.8x, as tables/out/gmid_nfet_01v8.txt at tt, W = 2 um, also has L = 0.15 ahead near
this VGS). Its gate (about 3.7 fF at 8.4 fF/um2) is most of C_SN and dilutes MW's larger
feedthrough. Its larger drain X shares more charge into an unread RBL: 57 mV at ff, 42 mV at sf
(cell bench), inside the zero's margin (margin bench: 287 mV at sf, 350 mV at ff).

**MR, 0.42/0.15, minimum** (read access). Its gate swings to the full VDD, so it is never the limit
of the stack: at its worst-of-1,600 shift (55.4 mV sigma, 179 mV) the worst cell reads with 734 mV
at fs (before XC1), and a 0.84/0.15 MR (24.3 mV sigma) gave 726 mV, no better, at twice the RWL
gate load. A small drain keeps RBL's 20 drains at about 5.6 fF; its off current with VDD across it
(under 20 pA at ff, 85 C) is negligible against RBL.

## rbl_precharge

Read-bitline precharge of one column: a PMOS, on while PRE_N is low, that restores RBL from a full
discharge to VDD.

Sense bench (RBL = 20 gc3t cells, 8 fF of wire, the StrongARM input in reset with its input
capacitor XC1 (review R11), this drain: 38.9 fF at ss and 39.4 fF at tt, by charge over the
swing), PRE_N 50 % to RBL at VDD - 10 mV: 2.52 ns at ss (1.62 V, -20 C, slow PMOS), 1.71 ns at
tt. Before XC1 (RBL 20.6 to 22.4 fF): 1.34 ns at ss, 0.88 ns at tt.

**MP, W = 0.6.** The precharge has 6 cycles between reads of a half (E6 to E4: 30 ns at 200 MHz,
24 ns at 250 MHz), so the device stays small: 2.52 ns at ss of 24 ns (W = 1 gave 0.73 ns on a
21.6 fF RBL). The smaller device keeps its drain on RBL and PRE_N's gate load (40 a half) small.

## strongarm

StrongARM sense latch of one column, NMOS input pair. SAE low: reset, OUTP = OUTN = VDD (and both
inner drains DN, DP at VDD). SAE high: it evaluates; INP > INN ends with OUTP high and OUTN low,
and the reverse. In the column INP = RBL and INN = VREF; both sit near 0.70 to 0.95 VDD, so NMOS
inputs are on. Each output drives one sense_latch input (the bottom NMOS of a NAND stack, whose
load does not depend on the latch's state).

### Offset

Kit: nfet_01v8 sigma(Vth) = 3.356 mV um / sqrt(W L) times a size factor (models_fet.spice),
pfet_01v8 5.856 mV um / sqrt(W L). Input-referred weight of each pair, from a gate offset injected
on one device of the pair (tt, 0.8 VDD, ramp bench):

| pair | size | sigma a device | sigma a pair | weight | input-referred |
|---|---|---|---|---|---|
| input pair M1/M2 | 3/0.5 | 3.33 mV | 4.71 mV | 1 | 4.71 mV |
| latch NMOS M3/M4 | 1/0.3 | 10.6 mV | 15.0 mV | 0.21 | 3.2 mV |
| latch PMOS M5/M6 | 1/0.15 | 15.1 mV | 21.4 mV | < 0.01 | 0.1 mV |

Estimate sqrt(4.71^2 + 3.2^2) = 5.7 mV (design at most 8 mV, limit 10 mV). The offset bench
measures it over 100 fixed seeds.

### Tail

M0 is weak and long (0.42/0.4; peak 73 uA at ss, 99 uA at tt, 120 uA at ff): the common source S
falls slowly, so the pair integrates in moderate inversion (gm/ID 15 to 8 from 0.05 to 0.25 ns
after SAE at ss, 9 to 4 at tt) rather than near gm/ID 3 behind a strong tail. The first phase's
gain is higher, which divides the latch NMOS offset (weight 0.21, against 0.4 with a 1/0.15 tail
in a trial on a 2/0.5 pair), and the pair draws less channel charge from its gates while it
decides. L = 0.4 (not 0.5) buys 0.08 ns at ss at no cost in offset. Speed (sense bench, SAE 50 %
to sense_latch Q 50 %, 50 mV input at 0.8 VDD, 100 ps SAE edge): 0.78 ns at ss, 0.54 ns at tt
(budget 1 ns).

### Devices

- Input pair M1/M2, 3/0.5: W L = 1.5 um2 for 4.7 mV pair sigma; W/L = 6 keeps gm/ID at 8 to 15
  (ss) at the weak tail's current.
- Latch NMOS M3/M4, 1/0.3: L = 0.3 halves the pair's threshold sigma of a minimum device (28.9 to
  15.0 mV); weight 0.21.
- Latch PMOS M5/M6, 1/0.15: on only after the outputs have split (weight < 0.01); W = 1 restores
  the high side.
- Reset M7 to M10, minimum PMOS: each node (about 5 fF) is back at VDD within 0.2 ns of SAE
  falling, so the latch has no memory: the ramp bench's up and down trip points agree within
  0.8 mV at a 1 ns reset.
- Kick compensation XD1/XD2, 0.42/1: one on each input, for symmetric loads; the one on INN also
  halves VREF's kick in the first 0.3 ns (below).
- Input capacitor XC1, 2/1.4: 2.8 um2, about 23 fF in inversion on INP (RBL); it halves RBL's
  swing under the pair's pull (below).

### Kick compensation

XD1/XD2 are NMOS capacitors, gate on the input, source and drain on SAE. While SAE is low their
channel is on; as SAE rises they give their channel charge (about Cox W L (Vin - Vt) = 2.5 to
3 fC) back to the input, while the pair, turning on, draws charge from it. Without them the
pair's pull on a floating 20 fF RBL (VREF stiff) read as a systematic offset of 108 mV at tt and
89 mV at ss: RBL had to sit that far above VREF to read a zero (note 11). With them: -18 to
+16 mV over the five corners (sense bench, kick_mv); W L = 0.42 um2 centres that spread. They add
2.8 fF to RBL while SAE is low (18.7 to 21.4 fF at tt, rbl_ff) and load SAE (below). With XC1
(RBL 39.4 fF at tt) kick_mv is -3.2 mV (tt) and +2.8 mV (ss): both halves of the kick shrink with
RBL's capacitance.

### Charge drawn from the inputs and from SAE

Input gate charge, per input (INN on an ideal 0.8 VDD, 50 mV input, dummies included): drawn from
INN 1.4 to 3.1 fC in the first 0.3 ns after SAE (5.1 fC at tt without XD2), 5.9 (ss) to 9.0 (ff)
fC by the end of SAE high (10.3 fC at tt without XD2; full channel, with S and DN/DP at 0). It
comes back at reset, with 0.5 to 0.6 fC still out 6 ns after SAE falls (the floating S
recharging). Cgg of a pair device: 2 fF in reset, 8 to 11 fF at the end of evaluation.

SAE load per StrongARM: 11.5 (ss) to 16.1 (ff) fC per edge, about 7 to 8 fF at the supply (5.4 fC
at tt without the dummies): near 300 fF for the 40 columns of a half.

### Input capacitor (review R11, note 52)

The pair keeps drawing channel charge from its gates after the decision (both drains and S end at
0): 7.6 fC from each input by the end of SAE high at tt, 9.2 fC at ff (drawn from INN, margin bench
q_vref1_fc) with the real SAE edge. On 21 fF that pulled a zero's RBL 38 mV below VREF while SAE
was high (margin bench, tt): the read rested on deciding first.

XC1 doubles RBL's capacitance where a zero sits and where the pair pulls it: an NMOS gate on INP,
channel and body on VSS, inverted above its threshold (about 0.4 to 0.6 V), so it gives its full
oxide from VDD down to well under VREF (0.70 to 0.95 VDD), and little below its threshold, where a
one has already been read. It is sized for a zero's least distance above VREF while SAE is high
(margin bench, hold0_mv): 141.7 mV at tt, 142.9 at ss, 141.2 at ff, 125.5 at sf. 2.8 um2 of MOS
gate is about 4x the density of the kit's MIM. Cost: a weak one's RBL falls half as fast (note 52).

## sense_latch

NAND SR output latch of one column. S_N = OUTP of the StrongARM (low sets Q = 1), R_N = OUTN (low
resets Q = 0); both high (StrongARM in reset) hold Q. Q is the bit read (1 = stored one).

Each input drives the bottom NMOS of its NAND stack (source at VSS) and one PMOS. That NMOS is on
with its drain at 0 V whatever the latch holds, so each StrongARM output sees the same gate load
in both states. With the input on the top NMOS the load depended on the state (the on stack's
input is inverted, the off stack's is not), and the StrongARM showed +-12 mV of hysteresis toward
the held bit (note 10).

Q drives one rd_driver input (about 2 fF) plus local wire, so sizes near minimum are enough: Q
crosses mid-rail 0.26 ns after OUTP does at ss (0.12 ns at tt; OUTP's own fall is slow behind the
StrongARM's weak tail), inside the 0.78 ns from SAE to Q of the sense bench at ss. Wider NMOS
would load the StrongARM outputs more for little gain. The PMOS are minimum (0.42); the two NMOS
in series are 0.64 each, which pulls Q down about as fast as one 0.42 PMOS pulls it up.

## rd_driver

Tri-state driver of one column's bit onto RD[b]: RD = Q while RCS is high, high-Z while RCS is
low. RD[b] is shared by 8 drivers (4 words x 2 halves). NAND/NOR form: one output PMOS (gate PG =
NAND(Q, RCS)) and one output NMOS (gate NG = NOR(Q, RCSB)), each a single device, so the 7 idle
drivers add only one drain of each to the bus. RCSB is made inside by a minimum inverter, which
loads only the NOR. The NAND's PMOS are minimum and its NMOS 0.64 in series; the NOR's PMOS are
0.84 in series and its NMOS minimum.

Output stage, PMOS 2 um and NMOS 1 um. Sense bench at ss (50 fF of wire, a 2 fF flop input, 8
drivers), RCS 50 % to RD within 10 % of its rail: rise 0.72 ns (PMOS), fall 0.51 ns; budget 1.5 ns.
The PMOS is twice the NMOS, not three times (pfet_01v8 ID/W is about a third of nfet_01v8's near
|VGS| = 1.1 V, tables/out/gmid_*.txt): the rise is the slower edge but has 2x margin, and the 8
drivers' drains stay small on the bus (an estimate of about 1 fF a driver against 50 fF of wire).

## wbl_latch

Write-bitline data latch with its write driver, non-inverting (WBL = WD). A cross-coupled pair:
the output inverter (MNA/MPA) drives WBL from the inner node WBLB, and a weak long-channel keeper
inverter (MNK/MPK) feeds WBL back onto WBLB. While WCS is high a clocked inverter (MNW1/MNW2,
MPW1/MPW2) drives WBLB from WD and overpowers the keeper; while WCS is low it is off and the keeper
holds the word. The WCS-gated devices sit next to WBLB and the WD-gated ones at the rails, so a WD
edge with WCS low reaches only the stacks' middle nodes.

WBL load: 20 MW drains (about 5.6 fF) and about 40 um of wire (8 fF), about 14 fF.

The currents below are from throwaway operating-point runs of the kit's devices at each corner's
supply and temperature (tables/out was not yet written): L = 0.15 at |Vgs| = |Vds| = VDD gives
nfet 344 and pfet 107 uA/um at ss; stacks and keepers are quoted at an output of VDD/2.

- WCS complement (MPI 0.84, MNI 0.42): it fans out to one 2 um gate only.
- Write driver, clocked inverter WD to WBLB (pfet stack 2/0.15, nfet stack 1/0.15). Pulling WBLB
  up it fights the keeper's nfet 0.42/2: at WBLB = VDD/2 the pfet stack gives 82 uA (ss) to
  207 uA (ff) against the keeper's 17 to 30 uA, 4.2x or more at every corner. Pulling WBLB down
  it fights the keeper's pfet 0.42/1 (6 to 17 uA): the nfet stack gives 187 to 343 uA, 20x. The
  write time is the driver's.
- Keeper WBL to WBLB (pfet 0.42/1, nfet 0.42/2): the long channels keep it at a quarter of the
  driver or less at every corner; it only has to hold WBLB against junction leakage and WD's
  coupling through the off stacks.
- Output inverter WBLB to WBL, into about 14 fF: nfet 1 um (about 340 uA at ss) and pfet 2 um
  (about 210 uA at ss). A full swing of 14 fF takes about 0.1 ns, so the write stays the
  driver's (WD to WBL within 10 %: 0.39 ns at ss, 0.32 ns at fs, benches/wbl_latch.sp).

## wl_driver

Wordline driver, WL = SEL AND EN: a NAND2 and a sized inverter, one for each RWL and each WWL (80
in all). SEL is a one-hot row select, stable through the window; EN is the half's timing pulse, so
EN drives the NAND's output-side NMOS (the later input sees the smaller stack delay), and its gate
is kept small: the 20 drivers of a half share one EN.

Load: 40 cell gates (MW or MR, 0.42/0.15: 0.63 fF for MW on, 0.32 fF for MR at VDD/2, small-signal
in the kit's model; up to 26 fF) on a wordline across 40 columns of about 4.8 um (192 um, plus
about 8 um to the driver: 200 um of met1): about 200 ohm (1 ohm/um at 0.14 um width, the high
sheet resistance, with vias) and 40 fF (0.2 fF/um), about 66 fF in all. The wire's own RC (about
10 ps) is small beside the driver's.

Currents at ss (1.62 V, -20 C, L = 0.15, |Vgs| = |Vds| = VDD): nfet 344, pfet 107 uA/um, from
throwaway operating-point runs of the kit (tables/out was not yet written).

- NAND2 into the inverter's 8 um of gate (about 12 fF): the stack of two 2 um nfets drives like a
  1 um nfet, about 340 uA at ss, and turns the inverter's pfet on (WL rise) in tens of ps; each
  1 um pfet (about 107 uA at ss) turns the inverter's nfet on (WL fall) as EN falls.
- Inverter onto WL, pfet 6 um and nfet 2 um, drawn as two fingers each sharing the drain and
  simulated as one device line each with m=2 (design review R24; the wl_driver bench at ss gave
  every edge equal to the two-line netlist) (the
  pfet gives a third of the nfet's current per um at ss). The hand estimate, 2.2 R C with R =
  0.75 VDD / Idsat, gives about 280 ps into 66 fF; benches/wl_driver.sp measures 178 ps rise and
  165 ps fall at the far end at ss (the estimate's R is pessimistic). 8/3 um gave 139/133 ps;
  6/2 um leaves about 40 % of the 300 ps budget for the extracted wire, and draws less from EN
  and the supply.

## ref_ladder

Sense reference divider: 32 taps and a 5-level transmission-gate tree.

String: VDD to VSS through N = 141 identical res_high_po units (w = 0.69, l = 1.59: 1,274 ohm each
at tt, about 410 ohm of it the contact head), 179.6 kohm in all: 10.0 uA at 1.80 V tt (8.2 uA at
ss, 1.62 V; 12.3 uA at ff, 1.98 V). Every unit is the same device, so the tap ratios depend
neither on the head/body split nor on the res corner or the temperature (the body has a
temperature coefficient, the head none).

Taps: 99 units below the lowest tap, 31 between taps, 11 above the highest. Tap k (code k =
T4..T0) sits at (99 + k)/141 of VDD: 0.7021 VDD (code 0) to 0.9220 VDD (code 31), 0.709 % of VDD a
step (12.8 mV at 1.80 V). The plan's range of 0.70 to 0.92 VDD sets the step; 1 % steps would
need 0.31 VDD of range.

Tree: level n (1 to 5) selects with T(n-1) between pairs of level n-1 nodes (level 0: the taps).
Each branch is a transmission gate of an nfet_01v8 0.42/0.20 and a pfet_01v8_lvt 0.42/0.35: the lvt
PMOS conducts over the whole tap range (1.14 to 1.49 V at ss and fs, -20 C), where the NMOS, with
about 1.1 V of body bias, is off. The tap drives only the follower's gate, so there is no DC
current, and the on-resistance makes no DC error. Minimum sizes: the trim is static.

The complements TiB come from small inverters (nfet 0.42/0.20, pfet_01v8 0.84/0.15). The NMOS are
at l = 0.20 rather than 0.15 because the kit's 0.42/0.15 bin prints an Eta0 warning at ss; a
static gate needs no speed.

## ref_ota

5T OTA of the sense reference, used as a unity-gain follower (INN = OUT one level up): NMOS input
pair, pfet_01v8_lvt current mirror, NMOS tail mirrored from a diode that sinks the 10 uA flowing
into IBIAS. Diode 8 units, tail 1 unit (nfet_01v8 1/2): tail 1.25 uA nominal, about 0.6 uA a
side.

Two things set the sizes.

1. The follower's systematic error VREF - TAP (budget 5 mV at every code and corner, review R2).
   The mirror diode sits at VDD - VSG(lvt), 0.97 V at ss and 1.32 V at tt, while VREF runs 0.70 to
   0.92 VDD, so M3/M4 and M1/M2 work at different VDS: the error is about (VREF - VD1)/A, plus
   M4's drop toward triode at the top code, where its VSD is 0.08 VDD (0.13 V at 1.62 V). Hence
   long channels (open-loop gain about 170, 45 dB, at the low codes, falling to about 40 at the
   top code as M4 nears triode) and weak inversion for the pair and the mirror (gm/ID 23 and 16,
   vdsat 50 to 75 mV). The error depends on L and the current density only, not on the current.
2. Phase margin with the VREF load. Long channels are slow: with 2.3 uA a side (tail 5 uA) at the
   same densities, the pair's gate charge reached the output (BSIM charge partition, a loop-gain
   floor near -19 dB) and the mirror pole (6.6 pF of lvt gate) sat under the unity gain: 42 to 52
   degrees with 2.5 pF of load. At a fixed density and L the devices' capacitance scales with the
   current, while the unity gain scales with gm/CL; so the current and the widths were cut by 4:
   the systematic error stays, and the phase margin in ref_ac (4 pF decap, 80 StrongARMs) is 73
   to 74 degrees at every corner, unity gain 0.40 to 0.51 MHz (note 31). A slow follower suits the
   reference: the StrongARMs draw their input charge at SAE's rise and return it at SAE's fall 5 ns
   later, and the less the follower moves in between, the less is left (sense_ref.spice).

The figures below are operating points of this follower on the kit's models, tt, 1.80 V, 25 C, at
a code near 0.80 VDD (tables/out covers L <= 1 um only). Throwaway sweeps of the follower (ideal
input 0.70 to 0.92 VDD, five corners) gave a worst |VREF - VIN| of 3.9 mV (ss, top code); a 1 um
pair and mirror gave 10 to 15 mV, a 2 um pair 5.2 mV, a 0.5x narrower lvt mirror (same L) 5.1 mV
(sf) (note 30). ref_ac, through the ladder: 1.8 (ff) to 4.0 (ss) mV.

Junctions: ad = as = 0.29 um x W; pd = ps = 2 (W/nf + 0.29) x max(1, nf/2), nf = the layout's
fingers.

- Bias diode XMB1 to XMB8: eight units, separate instances for mirror matching, carry the 10 uA of
  IBIAS: 1.25 uA/um at L = 2 (gm/ID 12.3, vdsat 0.14 V, VGS 0.71 V at tt). L = 2 for mirror
  matching and the tail's output resistance.
- Tail XMT: one unit, 1/8 of the diode: 1.25 uA. Its VDS is 0.45 V at the lowest code at ss and
  fs (vdsat 0.13 V), so it stays saturated at every code.
- Input pair XM1/XM2, 15/5 (3 fingers of 5): 0.6 uA at 0.04 uA/um, gm/ID about 23 (weak
  inversion), vdsat 60 mV, gm/gds about 270; VGS 0.69 to 0.74 V with the body effect. M1's VDS at
  the top code at ss is 0.21 V, 4x vdsat (the lvt mirror is what allows it, review R2). Mismatch
  3.4 mV um / sqrt(75 um2) = 0.4 mV a device.
- Mirror XM3/XM4, pfet_01v8_lvt 45/7 (3 fingers of 15): 0.6 uA at 0.013 uA/um, VSG 0.48 V at tt
  and 0.65 V at ss, -20 C (a pfet_01v8 needs 1.13 V there, which leaves M1 no VDS even at the
  lowest code, review R2); gm/ID about 16, vdsat 70 mV, gm/gds about 300 at a VSD of 0.36 V. The
  width (low density) keeps M4 saturated at the top code (VSD 0.13 V); the length gives the gain.

## ctl_buf

Non-inverting buffer, two inverters, that drives one control line of a half from the sequencer's
flops: PRE_N, SAE and RCS[w] (the wordline enables REN and WEN are in wl_driver). The heaviest line
is SAE: 40 StrongARM clock inputs and about 100 um of wire, near 150 fF.

Stage ratio about 4 (FO4 at tt 66 ps, at ss 92 ps: tables/out/corners.txt): the input inverter
is near minimum (a light load on the flop), the output inverter 4x it. Each PMOS is twice its
NMOS's width, for about equal edges (pfet_01v8 ID/W is about half of nfet_01v8's at the same
overdrive: tables/out/gmid_*.txt). Output stage 8/4 um: it drives 150 fF with about a 100 ps edge
at tt.

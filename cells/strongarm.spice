* strongarm: StrongARM sense latch of one column, NMOS input pair.
* SAE low: reset, OUTP = OUTN = VDD (and both inner drains DN, DP at VDD).
* SAE high: evaluates; INP > INN ends with OUTP high, OUTN low, and the reverse.
* In the column INP = RBL, INN = VREF; both sit near 0.70..0.95 VDD, so NMOS inputs are on.
*
* Offset. Kit: nfet_01v8 sigma(Vth) = 3.356 mV um / sqrt(W L) times a size factor
* (models_fet.spice), pfet_01v8 5.856 mV um / sqrt(W L). Input-referred weight of each pair,
* from a gate offset injected on one device of the pair (tt, 0.8 VDD, ramp bench):
*   input pair  M1/M2 3/0.5    3.33 mV a device, 4.71 mV a pair, weight 1
*   latch NMOS  M3/M4 1/0.3   10.6 mV a device, 15.0 mV a pair, weight 0.21 -> 3.2 mV
*   latch PMOS  M5/M6 1/0.15  15.1 mV a device, 21.4 mV a pair, weight < 0.01 -> 0.1 mV
*   estimate sqrt(4.71^2 + 3.2^2) = 5.7 mV (design <= 8 mV, limit 10 mV). The offset bench
*   measures it over 100 fixed seeds.
* Tail. M0 is weak and long (0.42/0.4, peak 73 uA at ss, 99 at tt, 120 at ff): the common source
* S falls slowly, so the pair integrates in moderate inversion (gm/ID 15 -> 8 from 0.05 to
* 0.25 ns after SAE at ss, 9 -> 4 at tt) rather than near gm/ID 3 behind a strong tail. The first
* phase's gain is higher, which divides the latch NMOS offset (weight 0.21, against 0.4 with a
* 1/0.15 tail in a trial on a 2/0.5 pair), and the pair draws less channel charge from its
* gates while it decides. Speed (sense bench, SAE 50 % to sense_latch Q
* 50 %, 50 mV input at 0.8 VDD, 100 ps SAE edge): 0.78 ns at ss, 0.54 ns at tt (budget 1 ns).
* Kick compensation. XD1/XD2 are NMOS capacitors, gate on the input, source and drain on SAE.
* While SAE is low their channel is on; as SAE rises they give their channel charge
* (about Cox W L (Vin - Vt) = 2.5..3 fC) back to the input, while the pair, turning on, draws
* charge from it. Without them, the pair's pull on a floating 20 fF RBL (VREF stiff) read as
* a systematic offset of 108 mV at tt and 89 mV at ss (RBL had to sit that far above VREF to
* read a zero; notes/11). With them: -18..+16 mV over the five corners (sense bench, kick_mv);
* W L = 0.42 um2 centres that spread. They add 2.8 fF to RBL while SAE is low (18.7 -> 21.4 fF
* at tt, rbl_ff) and load SAE (below). With XC1 (below; RBL 39.4 fF at tt) kick_mv is -3.2 (tt)
* and +2.8 mV (ss): both halves of the kick shrink with RBL's capacitance.
* Input gate charge (per input, INN on an ideal 0.8 VDD, 50 mV input, dummies included):
*   drawn from INN 1.4..3.1 fC in the first 0.3 ns after SAE (5.1 fC at tt without XD2), 5.9 (ss)
*   .. 9.0 (ff) fC by the end of SAE high (10.3 fC at tt without XD2; full channel, S and DN/DP
*   at 0); it comes back at reset, 0.5..0.6 fC still out
*   6 ns after SAE falls (the floating S recharging). Cgg of a pair device: 2 fF in reset,
*   8..11 fF at the end of evaluation.
* SAE load per StrongARM: 11.5 (ss) .. 16.1 (ff) fC per edge, about 7..8 fF at the supply
*   (5.4 fC at tt without the dummies): near 300 fF for the 40 columns of a half.
* Output load: one sense_latch input each (bottom NMOS of a NAND stack, state-independent).
* Input capacitor (review R11, notes/52). The pair keeps drawing channel charge from its gates
*   after the decision (both drains and S end at 0): 7.6 fC from each input by the end of SAE
*   high at tt, 9.2 at ff (drawn from INN, margin bench q_vref1_fc) with the real SAE edge. On 21 fF that pulled a zero's RBL 38 mV
*   below VREF while SAE was high (margin bench, tt): the read rested on deciding first.
*   XC1 doubles RBL's capacitance where a zero sits and where the pair pulls it: an NMOS gate on
*   INP, channel and body on VSS, inverted above its threshold (about 0.4..0.6 V), so full oxide from
*   VDD down to well under VREF (0.70..0.95 VDD) and little below its threshold, where a one
*   has already been read. Sized for a zero's least distance above VREF while SAE is high
*   (margin bench hold0_mv): 141.7 tt, 142.9 ss, 141.2 ff, 125.5 mV sf; 2.8 um2 of MOS gate
*   is about 4x the density of the kit's MIM. Cost: a weak one's RBL falls half as fast (note 52).
.subckt strongarm SAE INP INN OUTP OUTN VDD VSS
* input pair: W L = 1.5 um2 for 4.7 mV pair sigma; W/L = 6 keeps gm/ID 8..15 (ss) at the weak tail's current
XM1 DN INP S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 DP INN S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tail: weak and long, see above; L = 0.4 (not 0.5) buys 0.08 ns at ss at no cost in offset
XM0 S SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch NMOS: L = 0.3 halves the pair's Vth sigma of a minimum device (28.9 -> 15.0 mV), weight 0.21
XM3 OUTN OUTP DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTP OUTN DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch PMOS: on only after the outputs have split (weight < 0.01); W = 1 restores the high side
XM5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: minimum PMOS; each node (about 5 fF) is back at VDD within 0.2 ns of SAE falling
* (no memory: the ramp bench's up and down trip points agree within 0.8 mV at a 1 ns reset)
XM7 OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 DN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 DP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick compensation, one on each input (symmetric loads; the INN one also halves VREF's kick in the first 0.3 ns)
XD1 SAE INP SAE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 SAE INN SAE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input capacitor: 2.8 um2, about 23 fF in inversion on INP (RBL); halves RBL's swing under the pair's pull
XC1 VSS INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strongarm

* ref_ota: 5T OTA for the sense reference, used as a unity-gain follower (INN = OUT one level up).
* NMOS input pair, pfet_01v8_lvt current mirror, NMOS tail mirrored from a diode that sinks the
* 10 uA flowing into IBIAS. Diode = 8 units, tail = 1 unit (nfet_01v8 1/2): tail 1.25 uA nominal,
* about 0.6 uA a side.
* Two things set the sizes.
* 1. The follower's systematic error VREF - TAP (budget 5 mV at every code and corner, review R2).
*    The mirror diode sits at VDD - VSG(lvt), 0.97 V at ss and 1.32 V at tt, while VREF runs
*    0.70..0.92 VDD, so M3/M4 and M1/M2 work at different VDS: the error is about (VREF - VD1)/A,
*    plus M4's drop toward triode at the top code, where its VSD is 0.08 VDD (0.13 V at 1.62 V).
*    Hence long channels (open-loop gain about 170, 45 dB, at the low codes, falling to about 40
*    at the top code as M4 nears triode) and weak inversion for pair and mirror (gm/ID 23 and 16,
*    vdsat 50..75 mV). The error depends on L and current density only, not on the current.
* 2. Phase margin with the VREF load. Long channels are slow: with 2.3 uA a side (tail 5 uA) at the
*    same densities, the pair's gate charge reached the output (BSIM charge partition, a loop-gain
*    floor near -19 dB) and the mirror pole (6.6 pF of lvt gate) sat under the unity gain: 42..52
*    degrees with 2.5 pF of load. At fixed density and L the devices' capacitance scales with the
*    current, while the unity gain scales with gm/CL; so the current and the widths were cut by 4:
*    the systematic error stays, and the phase margin in ref_ac (4 pF decap, 80 StrongARMs) is
*    73..74 degrees at every corner, unity gain 0.40..0.51 MHz (notes/31). A slow follower suits
*    the reference: the StrongARMs draw their input charge at SAE rise and return it at SAE fall
*    5 ns later, and the less the follower moves in between, the less is left (sense_ref.spice).
* Figures below: operating points of this follower on the kit's models, tt 1.80 V 25 C, code near
* 0.80 VDD (tables/out covers L <= 1 um only). Throwaway sweeps of the follower (ideal input
* 0.70..0.92 VDD, five corners) gave worst |VREF - VIN| 3.9 mV (ss, top code); a 1 um pair and
* mirror gave 10..15 mV, a 2 um pair 5.2 mV, a 0.5 x narrower lvt mirror (same L) 5.1 mV (sf)
* (notes/30). ref_ac, through the ladder: 1.8 (ff) .. 4.0 (ss) mV.
* Junctions: ad = as = 0.29 um x W; pd = ps = 2 (W/nf + 0.29) x max(1, nf/2), nf = fingers of the layout.
.subckt ref_ota INP INN OUT IBIAS VDD VSS
* bias: diode of eight units carries the 10 uA of IBIAS, 1.25 uA/um at L = 2 (gm/ID 12.3,
* vdsat 0.14 V, VGS 0.71 V at tt); L = 2 for mirror matching and tail output resistance.
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 1 of 8 (separate instances: mirror matching)
XMB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 2 of 8 (separate instances: mirror matching)
XMB3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 3 of 8 (separate instances: mirror matching)
XMB4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 4 of 8 (separate instances: mirror matching)
XMB5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 5 of 8 (separate instances: mirror matching)
XMB6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 6 of 8 (separate instances: mirror matching)
XMB7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 7 of 8 (separate instances: mirror matching)
XMB8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 8 of 8 (separate instances: mirror matching)
* tail: one unit, 1/8 of the diode: 1.25 uA; its VDS is 0.45 V at the lowest code at ss and fs
* (vdsat 0.13 V), so it stays saturated at every code
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
* input pair: 15/5 (3 fingers of 5), 0.6 uA at 0.04 uA/um: gm/ID about 23 (weak inversion), vdsat
* 60 mV, gm/gds about 270; VGS 0.69..0.74 V with the body effect. M1's VDS at the top code at ss
* is 0.21 V, 4 x vdsat (the lvt mirror is what allows it, review R2). Mismatch 3.4 mV um /
* sqrt(75 um2) = 0.4 mV a device.
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=15.87 ps=15.87 ; pair, + input (mirror diode side)
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=15.87 ps=15.87 ; pair, - input (output side)
* mirror: pfet_01v8_lvt 45/7 (3 fingers of 15), 0.6 uA at 0.013 uA/um: VSG 0.48 V at tt, 0.65 V at
* ss -20 C (a pfet_01v8 needs 1.13 V there, which leaves M1 no VDS even at the lowest code, review
* R2); gm/ID about 16, vdsat 70 mV, gm/gds about 300 at VSD 0.36 V. The width (low density)
* keeps M4 saturated at the top code (VSD 0.13 V); the length gives the gain.
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=7 ad=13.05 as=13.05 pd=45.87 ps=45.87 ; mirror diode
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=7 ad=13.05 as=13.05 pd=45.87 ps=45.87 ; mirror output
.ends ref_ota

* sense_ref: the sense reference (architecture.md, "Sense reference"): the res_high_po ladder
* with its 32:1 trim tree (ref_ladder), the 5T OTA as a unity-gain follower (ref_ota, INN = OUT =
* VREF) and a decoupling MOS capacitor on VREF (ref_decap).
* VREF drives the 80 StrongARM INN inputs (40 a half) through the macro's VREF wiring.
* Supply: ladder 10.0 uA + OTA 1.25 uA at tt (20 uW; ref_ac prints ref_uw); the 10 uA of IBIAS
* comes from the bias generator outside.
*
* ref_decap: nfet_01v8 gate on VREF, source, drain and body on VSS, 128/4 (8 fingers of 16,
* 512 um2): 3.95..4.07 pF over VREF = 1.13..1.82 V at tt, ss and ff (AC check of the device alone).
* Why a MOS gate: VREF never goes below 0.70 VDD (1.13 V at 1.62 V), far above the nfet threshold
* (about 0.4..0.6 V), so the device is in strong inversion at every code and corner and gives nearly
* the full oxide capacitance, 7.8 fF/um2, about four times the kit's MIM (cap_mim_m3_1, about
* 2 fF/um2). The kit's nfet_01v8 model has no gate leakage (igcmod = 0). A MIM stacked over the
* OTA is the layout's alternative if area is short.
* Why 4 pF rather than the plan's 2 pF:
* - phase margin (ref_ac, 80 StrongARMs and wiring, both trim ends): 73..74 degrees at every
*   corner with 4 pF; 65..67 degrees at tt and ss with 2 pF. The OTA's output is its dominant
*   pole, so load capacitance only helps.
* - kick (design review R4; throwaway transient with sense_ref, the wiring of ref_ac and 80
*   cells/strongarm.spice as of this writing, SAE of the two halves 5 ns high, 20 ns apart):
*   each StrongARM draws about 8 fC from INN while SAE is high and returns it when SAE falls.
*   VREF dips 71 mV (tt) / 58 mV (ss) by the end of SAE high with 4 pF (117 / 96 mV with 2 pF);
*   the follower (unity gain 0.4..0.5 MHz) moves little in those 5 ns, so the return nearly
*   cancels the dip: over the first six kicks, VREF was within 5.5 mV (tt) / 5.0 mV (ss) of its
*   rest 20 ns after each kick, at the other half's SAE (8.5 / 7.8 mV with 2 pF). Budget 15 mV;
*   the macro and margin benches measure it (vref_err_mv).
* One device: mismatch does not matter for a decap. Channel resistance at 128/4 in inversion is
* tens of ohms, its RC well under 1 ns.
.subckt ref_decap VREF VSS
XMC VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=130.3 ps=130.3 ; 512 um2, 4.0 pF
.ends ref_decap

.subckt sense_ref T0 T1 T2 T3 T4 IBIAS VREF VDD VSS
Xlad T0 T1 T2 T3 T4 TAP VDD VSS ref_ladder ; TAP = (99 + code)/141 VDD
Xota TAP VREF VREF IBIAS VDD VSS ref_ota ; unity-gain follower: INN = OUT = VREF
Xdec VREF VSS ref_decap
.ends sense_ref

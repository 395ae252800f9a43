* sense_ref: the sense reference (architecture.md, "Sense reference"): the res_high_po ladder
* with its 32:1 trim tree (ref_ladder), the 5T OTA as a unity-gain follower (ref_ota, INN = OUT =
* VREF) and a decoupling MOS capacitor on VREF (ref_decap).
* VREF drives the 80 StrongARM INN inputs (40 a half) through the macro's VREF wiring.
* Supply: ladder 10.0 uA + OTA 1.25 uA at tt (20 uW; ref_ac prints ref_uw); the 10 uA of IBIAS
* comes from the bias generator outside.
*
* ref_decap: nfet_01v8 gate on VREF, source, drain and body on VSS, 384/4 (1536 um2, about
* 12 pF; 4.0 pF at 128/4 over VREF = 1.13..1.82 V at tt, ss and ff, AC check of the device alone).
* Why a MOS gate: VREF never goes below 0.70 VDD (1.13 V at 1.62 V), far above the nfet threshold,
* so the device is in strong inversion at every code and corner and gives nearly the full oxide
* capacitance, 7.8 fF/um2, about four times the kit's MIM (about 2 fF/um2). The kit's nfet_01v8
* model has no gate leakage (igcmod = 0). A MIM stacked over the OTA is the layout's alternative.
* Why 12 pF (review R17, note 33): the 40 StrongARMs of a half pull VREF down while SAE is high;
* the slow follower holds VREF's time average at TAP, so between senses VREF sits about a
* quarter of the dip above TAP, and the dip scales as 1/C. Kick bench with 80 real loads:
* 10.8..13.6 mV left at each sense with 4 pF, about 6..7 mV with 12 pF (budget 15 mV). The
* follower's output is its dominant pole: phase margin 74 -> 83.5 degrees at tt.
.subckt ref_decap VREF VSS
XMC VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=4 ad=111.4 as=111.4 pd=768.6 ps=768.6 ; 1536 um2, about 12 pF
.ends ref_decap

.subckt sense_ref T0 T1 T2 T3 T4 IBIAS VREF VDD VSS
Xlad T0 T1 T2 T3 T4 TAP VDD VSS ref_ladder ; TAP = (99 + code)/141 VDD
Xota TAP VREF VREF IBIAS VDD VSS ref_ota ; unity-gain follower: INN = OUT = VREF
Xdec VREF VSS ref_decap
.ends sense_ref

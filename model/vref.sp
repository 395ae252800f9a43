poplar-line model: VREF and its tap at every code, operating points
* The sense reference alone (cells/levels/sense_ref.spice: ladder, trim tree, follower, decap)
* with IBIAS's 10 uA, at the run's supply and temperature. Its loads in the read (the StrongARMs'
* INN, the decap) are MOS gates, which draw no DC current (the kit's nfet_01v8 has igcmod = 0),
* so the operating points equal those of the read's whole circuit (model/edges.sp's before).
* Prints vref_dcN and tap_dcN for N = 0..31.
.include $ROOT/cells/levels/sense_ref.spice
VDD VDD 0 {vdd}
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 0
Ib VDD IBIAS 10u
Xref T0 T1 T2 T3 T4 IBIAS VREF VDD 0 sense_ref
.control
set num_threads=1
DC_LINES
.endc
.end

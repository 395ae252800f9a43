# 31: reference follower, phase margin lost to slow long-channel devices

Cause: with the long channels of note 30 at 2.3 uA a side (tail 5 uA from a 1:2 mirror), the
pair's fT was near the loop's unity gain: its gate charge fed the output (BSIM charge partition;
the loop gain flattened at about -19 dB above 20 MHz) and the lvt mirror pole (6.6 pF of gate)
sat under the unity gain. ref_ac read 42..48 degrees at tt with 2 pF of decap (with a stand-in
StrongARM load in /tmp, before the cell existed); a throwaway scan gave 43..52 degrees at all
corners with 2.5 pF. The ladder's 60..170 kohm tap impedance
(ladder plus 5 minimum gates) made it a few degrees worse: the tail's swing reaches INP through
the pair's Cgs.

Fix: at fixed L and density the error of note 30 does not change with current, while the
devices' capacitance scales with their width. The tail was cut to 1.25 uA (diode 8 units, tail
1) and the pair and mirror widths by 4; the decap went from 2 to 4 pF. ref_ac: 73..74 degrees
at every corner, unity gain 0.40..0.51 MHz (2 pF would give 65..67 degrees at tt and ss).

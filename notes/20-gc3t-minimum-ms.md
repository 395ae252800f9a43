# 20: a narrow, short storage device could not read the weak one

Met in sizing gc3t (throwaway sweeps of benches/cell.sp with the cell's sizes as parameters).

Cause: at the weak one (SN about 0.7 to 0.77 V at fs, -20 C, 1.62 V) MS sits near threshold,
and the kit's 0.42 um wide nfet_01v8 has a much higher threshold there than a 0.84 um one
(0.20 against 1.44 uA at L = 0.15, Vgs = 0.77 V, fs); at the slow corners the longer channel
also gains (0.84/0.35: 2.04 uA). A 0.42/0.18 MS pulled RBL down only 79 mV in 5 ns at fs and a
0.42/0.25 MS 370 mV, against the 350 mV aimed for. A small MS also leaves C_SN small, so WWL and
WBL feedthrough cost more of the one (0.68 V at fs with 0.42/0.18).

Fix: MS 0.84/0.35: the one is 0.77 V at fs and pulls an 18 fF RBL down 1.42 V in 5 ns (1.15 V
with 25 fF); the unread RBL falls 26..36 mV.

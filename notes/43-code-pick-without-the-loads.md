# 43: the code pick paid for 79 load columns that it does not read

Met while cutting CI's time (the landing's CI run of the previous tree took 77 min against the
75 that the project holds it to). Every column bench (margin, weak_cell, neighbour, and the
column configuration's margin) begins with the code pick at the test condition: two reads at the
middle code and a DC table of VREF. Each read carried the 79 load columns' StrongARMs (review
R10), 1,100 of its 1,200 kit devices: 130 s a read alone, 64 s of it expanding their
subcircuits, and the DC table was a third deck whose devices were drawn apart from the reads'
in a mismatch sample.

The window takes RBL at SAE's start and VREF's DC levels; the loads act on VREF and SAE from the
senses' edges on. Fix: the pick's two reads leave out the load columns and the other half's SAE
line (benches/margin.py LOAD_LINES); the first of them runs the 32 codes' operating points of its
own circuit before its transient, so a mismatch sample trims on the VREF of its own draw; the
corner's reads keep every load.

Same reads, test condition, with the loads (the earlier bench) and without:

| corner | read | RBL at SAE's start, loads | without | SAE's start moved | window, code |
|---|---|---|---|---|---|
| tt | one | 0.88 mV | -0.77 mV | 26 ps earlier | 0..31, 16 both |
| tt | zero | 1.79757 V | 1.79103 V | 34 ps earlier | |
| ss | one | 1.05 mV | -0.83 mV | 31 ps earlier | 0..31, 16 both |
| ss | zero | 1.79569 V | 1.78858 V | 42 ps earlier | |

The zero's RBL reads 6.5 to 7.1 mV lower without the loads (the earlier SAE, and no kick from the
other half's sense), far from any code's VREF (1.264 V at code 0, 1.467 V at code 16, 1.657 V at the top
code): the windows and codes are the same. A pick read takes 11 to 14 s instead of 100 to 160 s;
the margin bench at tt took 4.2 min beside six other runs, against 12.3 min alone before, and its
figures did not move (margin 316.0, hold0 141.6, hold1 1189.4 mV at tt; 283.5 mV at ss, 352.3 at
ff). Under mismatch, samples 1 and 2 read 310.1 and 314.6 mV with either pick, and the bench
checks at tt that the pick's reads and the corner's drew the same devices (VREF at code 16 of
both circuits' operating points).

neighbour's write runs leave out the load columns too: they sit on their own ideal wordline and
bitline sources, and a write uses neither VREF nor SAE.

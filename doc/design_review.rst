Design review table
===================

One table for the findings of the plan's reviews (R1 to R28 of the specification's
design-review.md) and the three cases of the second review. Each line gives the failing case,
its severity, the fix or the reason for none, and the test or run that answers it with what that
run showed. Severity: **high**, a wrong bit or a missed binding row; **medium**, a figure or a
bench that could hide one; **low**, cost or bookkeeping. Unless a line names another run, the
figures are from this tree's runs named in README.md ("Results"); "schematic" marks figures of
the schematic with estimated wires, "extracted" those on the drawn column's extraction. A line
whose run misses its budget says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 22 6 22 36

   * - case
     - what failed or could fail
     - severity
     - fix (or why none)
     - test or run, and what it showed
   * - R1
     - the kit's fs and sf sections are the opposite skews of their header comment
     - high
     - corners named by their parameters; the device tables check every corner's skew
     - ``tables/devices.py`` (first step of ``make test``) exits 1 on a wrong skew: fs NMOS 0.92,
       PMOS 1.13 of tt; sf NMOS 1.08, PMOS 0.87 (``tables/out/corners.txt``)
   * - R2
     - the follower could not reach the top taps at 1.62 V
     - high
     - the follower's mirror is pfet_01v8_lvt
     - ``ref_ac`` at every corner, DC sweep of all 32 codes, tap_err_mv (budget 5 mV): 2.88 tt,
       4.04 ss, 1.77 ff, 2.78 fs, 3.94 sf (first landing's run; schematic)
   * - R3
     - the write latch closed on the edge that changes WD
     - high
     - WCS = WSEL AND CLK from a falling-edge select: the latch closes half a cycle before WD moves
     - ``rtl`` (command bench, no corners; rows ``sequencer_bench`` and ``sequencer_reset``): 0
       failures in 4800 pixels at 45 and 55 % duty, 0 unknown outputs after reset, no write
       wordline before the first collected row; ``wbl_latch``: write 0.25 (ff) .. 0.44 ns (ss),
       row ``wbl_latch_write`` (1.2 ns); macro latch_errors 0 against the pattern's pixels (R16)
   * - R4
     - forty sense inputs kick VREF at once
     - high
     - VREF decap 12 pF (note 33); every StrongARM a separate instance (R10)
     - see R17; start-up bench (row ``startup_vref``): VREF within 0.4..2.1 mV of its code 20 us
       after VDD ramps (the 12 pF decap charges at about 0.1 V/us, note 70)
   * - R5
     - trim re-centred per corner
     - high
     - one code a die, from the die's process (the production procedure, R15, R23, R26), held
       over the whole supply and temperature range
     - margin bench: the procedure's code for the corner's process, the reads at the corner's own
       supply and temperature at that code (codes 0, 19, 0, 29, 0 at tt, ss, ff, fs, sf)
   * - R6
     - the sense window hung on the clock's duty
     - medium
     - SAE from a rising-edge flop
     - macro at a 45 % high phase at every corner; rtl at 45 and 55 %: 0 failures
   * - R7
     - a bisection for the offset could measure another die
     - medium
     - one transient with a seeded slow ramp up and down, 100 fixed seeds
     - ``offset`` at tt: sigma 5.44 mV (limit 10), mean -0.55 mV (first landing's run)
   * - R8
     - a stored one of 0.8 V at ss
     - high
     - MS sized to discharge RBL from that weak one (notes 20, 51)
     - margin and retention print sn_v at the read; cell bench sn_one_v
   * - R9
     - the power bench would not count control lines
     - medium
     - every control line and bus behind its transistor driver, one supply per block group
     - ``power`` at tt: shares printed per group; total open until the sequencer's flow (pending
       ``power``)
   * - case 1 (second review)
     - cell mismatch never simulated
     - high
     - cell resized (MW 1.0/0.15, MS 1.26/0.35; notes 50, 51)
     - ``weak_cell`` (worst of 1600 at 3.227 sigma, three times the 10 mV sense offset taken off
       each side, R16), row ``weak_cell`` at every corner
   * - case 2 (second review)
     - coupling between neighbouring read bitlines
     - high
     - RBL in the middle track (R19); column_x3 extracted and simulated
     - see R19
   * - case 3 (second review)
     - the sequencer ran without clock-to-out
     - high
     - every sequencer output at its group's clock-to-out from the routed flow at the deck's
       corner (``flow/seq_timing.spice``, ``cells/levels/seq_delays.spice``, note 98); WCS from
       the sequencer's own gated outputs behind its clock tree (note 97)
     - macro rows ``latch_write`` (<= 1.2 ns), ``latch_slack`` (>= 0) and ``rd_setup`` (>= 1 ns),
       every corner (helper runs before the CI: ss 0.513 ns, 1.184 ns, 1.643 ns; tt 0.335,
       1.741, 3.253 ns); the flow bench's WD against WCS's fall +0.818 ns at slow
   * - R10
     - the benches carried 8 of 40 StrongARMs a half on VREF and SAE (m= reaches only some
       kit devices, note 02)
     - high
     - every StrongARM a separate instance in the macro, margin, retention and weak_cell benches
       (the code pick's two reads at the test condition leave the loads out: they act from SAE's
       edge on, after the RBL levels the window takes; note 43)
     - margin at tt, ss, ff (schematic column, helper runs of 2026-12-23): the half's charge from
       VREF and SAE per sense 39.9..40.0 times one column's (293 fC and 286 fC at tt reading
       ones); SAE 10-90 % 334..654 ps; macro: 40 StrongARM instances a half. Note 02 restated:
       m= on a block reached only a kit device type that another line called with m=
   * - R11
     - a zero was read by winning a race against its falling RBL
     - high
     - XC1 in the StrongARM, an NMOS gate of 2/1.4 on INP (RBL): RBL 21 -> 39 fF, so the pair's
       pull after the decision halves (note 52); precharge 2.52 ns at ss of 24 ns
     - margin bench prints hold0_mv and hold1_mv, rows ``hold0`` and ``hold1`` (> 0.1 mV):
       hold0 was -37.7 mV at tt without XC1 (80 loads); with it 125.5..144.5 mV at the five
       corners (sf, fs on the extraction), hold1 above 890 mV, at code 16. At the trim
       procedure's codes (CI of 8d2d25e) hold0 is 9.4 mV at fs (code 29, VREF near its top) and
       up to 368.9 elsewhere: met, but the zero's race margin at fs is small
   * - R12
     - a dead sense latch passed every read of a zero
     - high
     - the output latch starts opposite the expected bit in every column bench
     - margin_mv negative and weak_ok 0 on a wrong decision; decisions_ok 1 at every corner run.
       Planted fault ``strongarm_dead_tail`` (the tail's gate on VSS in the schematic StrongARM)
       fails row ``weak_cell``, not read_margin as the review's test names it: the margin bench
       simulates the drawn column's extraction, which a schematic patch does not reach, and the
       same kill drawn in the layout broke LVS and with it the storage-node probes, so the bench
       stopped instead of failing (note 44). On the patched copy at tt: margin0 -310.9 mV (the
       zero read), weak_ok 0
   * - R13
     - nine of the ten bits were never judged
     - high
     - project rows ``read_errors`` and ``write_errors`` (= 0) on the power bench, all ten bits of
       all 80 columns
     - ``power`` at tt (its rows' corner): 0 of 400 read and 0 of 360 written bits wrong
   * - R14
     - the macro bench simulated whatever build/rtl/seq held
     - medium
     - the macro and power benches compile rtl/seq.sv into their own run folders
       (``benches/ngrun.py``, ``compile_seq``); the Makefile has no rtl step
     - a fresh ``signoff run`` without make gives every figure (the clean-clone CI run)
   * - R15
     - the trim had no job: every code passed at the test condition
     - high
     - the production trim procedure (``model/trim.py``) on the read model measured at the die's
       process: window edges in volts and codes, the code nearest the centre (the margin and
       weak_cell benches read at its code)
     - ``margin`` at five corners (signoff sim on 57a32c1's tree, helper runs): codes 0 tt, 19 ss, 0 ff,
       29 fs, 0 sf; ``trim_edge`` at fs: code 17, one step outside the one's edge (17.55), misreads
       (-41.2 mV) but code 18 inside it misreads too (-29.8 mV): the model's worst one 76 mV
       optimistic on the drawn column (note 100), pending ``trim_edge``
   * - R16
     - fixed numbers stood where a limit belongs
     - medium
     - weak_cell takes 30 mV (three times the 10 mV limit); rd_setup_ns per checked edge,
       negative when late; the data latch judged against the pattern's pixel; latch_slack_ns a
       project row
     - macro rows ``rd_setup``, ``latch_write``, ``latch_slack``; ``tests/macro_post_test.py``
       (in ``make test``) feeds the figures synthetic waveforms: an RD9 0.3 ns late gives
       rd_setup_ns -0.3, a WBL holding the previous pixel gives latch_errors > 0
   * - R17
     - VREF error 2 to 3 times its budget, read at SAE's 10 % point with a fifth of the load
     - high
     - decap 4 to 12 pF (note 33); read 0.2 ns before SAE's 10 % point, interpolated, with all
       80 StrongARMs. A first cut read the last time point with SAE under 1 % of VDD, which
       already held up to 5.4 mV of this sense's own kick (note 41)
     - macro row ``vref_err`` (<= 15 mV) at every corner: see README, "Results"
   * - R18
     - CI took 58 minutes before the loads and the extraction
     - low
     - the macro bench profiled (README, "CI time"; notes 41, 45): tolerances and a 1 ns step
       ceiling tried; xtrtol=7 kept; bypass, reltol 2e-3 and the 1 ns ceiling rejected (VREF
       drift; latch_write up to 16 % and 10.9 % off the tight run)
     - README: the clean-clone time and the macro bench's time at tt alone; over 75 min,
       pending ``ci_time``
   * - R19
     - mirrored columns would put two RBLs side by side
     - high
     - RBL in the middle track (WBL, RBL, VSS); column_x3 drawn
     - column_x3 extracted: RBL to RBL 0.262 fF (VSS side), 0.089 fF (WBL side); ``neighbour``
       bench on its extraction, row ``neighbour`` (>= 120 mV): a zero between two ones and a one
       between two zeros, 273.2 (ss) .. 337.6 mV (ff), about 13 mV lost to the neighbours at tt;
       the macro's columns 36..39 carry the same coupling
   * - R20
     - a CI budget of 60 minutes could not hold ten macro runs
     - low
     - CI under 75 minutes on 8 cores, aiming at 30; replaced by R24's 45 minutes and 200
       CPU-minutes
     - see R24
   * - R21
     - the area budgets contradicted each other
     - medium
     - a column of at most 320 um2, the pitch following the cell
     - signoff's column.area_um2: 312.9 um2 at a 3.84 um pitch; README's macro estimate about
       35,000 um2 against 33,000: a miss, pending ``macro_area``
   * - R22
     - a planted fault inside the drawn column reaches no simulation
     - medium
     - the fourth fault in a block still simulated as a schematic: the follower's mirror as
       pfet_01v8 (``tests/faults/ref_mirror_pfet.patch``), aimed at the project row ``tap_err``
       (VREF against its tap, architecture budget 5 mV)
     - ``ref_ac`` on the clean tree 2.88/4.04/1.77/2.78/3.94 mV (tt/ss/ff/fs/sf), on the patched
       copy 317.1 mV at ss; the faults check of ``signoff run`` applies it
   * - R23
     - no stress brings the trim window's edges into the range
     - high
     - the procedure finds the edges in volts on the model over the supply and temperature range
       (not the test condition alone) and picks the code nearest the centre; where the centre lies
       outside the range it prints the ladder's move and takes the nearest end (R26: the ladder
       keeps its range)
     - margin bench's ``trim_*`` lines at five corners; the centre lies outside the range at tt,
       ff and sf (-24 to -28 codes: a ladder moved by about -0.28 VDD), inside at ss (18.6) and fs
       (28.8); the datasheet's trim table
   * - R24
     - CI cost 614 CPU-minutes (faa9c6d): it lands only on 8 cores
     - low
     - load copies with m=N on each kit device line (``cells/levels/copies.py``, generated):
       strongarm_x9 for each critical column's nine load StrongARMs, sense_col_x39/x40 for the
       column benches' other 79 read paths, rbl_precharge_x9 on the macro's PRE_N; wl_driver's
       fingers as m=2; the stretch rows out of CI (``signoff/stretch.toml``); JOBS from cores and
       memory (notes 80, 85, 86)
     - rows ``load_eq_*`` and ``load_eq_col_*`` (charge per sense from VREF and SAE within 1 %,
       VREF at the next sense within 0.5 mV) at every corner: errors near 1e-5 %, 0 mV; a
       nine-times-wide copy misses by 16.2 % at ss (note 80). Macro alone at tt 38.9 -> 15.4
       CPU-minutes on an earlier machine, 1,845 device lines (was 2,917), every figure equal but
       ff's vref_err (0.04 mV) and latch_slack (12 ps); the deck as it stands 22.4 CPU-minutes on
       the machine of the CI runs. Clean-clone CI: README, "CI's cost", with the per-bench table:
       194.1 CPU-minutes at db1329b, 234.1 at 8d2d25e with the model, the trim, the flow and the
       routed bridges, over the 200, and 165.8 for the same code at 8093423 on a faster run
       (pending ``ci_time``)
   * - R25
     - the binding read margin was judged on ideal wordline, precharge and SAE edges
     - high
     - the column benches drive RWL, WWL, PRE_N, SAE, WD, WCS through wl_driver (the critical
       column's wordline RC) and ctl_buf with the macro's wire loads, precharge through
       rbl_precharge (``cells/levels/drives.spice``, generated; note 86)
     - margin and macro print the judged read's edges; README table "Drive edges" at five
       corners. On the new drives (clean-clone CI of c748898): read_margin 286.4 (fs) .. 352.2 mV,
       hold0 >= 133.8 mV, hold1 >= 912.9 mV, weak_ok 1, neighbour >= 273.8 mV; as run, every edge within 10 % of the
       macro's but the precharge release at tt and ff (+10.3, +14.7 %); at the tight settings
       (``make tight`` on 55b89ab) every edge within 10 % at five corners, that one within 5 %
       (note 92, fourth attempt)
   * - R26
     - the trim's window must be the worst cell's over the operating range
     - high
     - the procedure's window is the worst-of-1,600 cell's over the operating range at one line
       and at 4 us, less 3 offset sigmas and the VREF error; the margin bench reads at its code
     - ``weak_cell`` at the procedure's code (helper runs on 57a32c1's tree; CI reads it at the
       nominal window's code, pending ``weak_cell_trim_code``): fs code 29, weak_ok 1,
       weak margin1 337.6 / margin0 101.4 mV; ss code 19, weak_ok 1, 548.2 / 214.9 mV;
       ``trim_edge`` at fs: pending (R15)
   * - R27
     - long derivations opened the block files
     - low
     - each ``cells/`` file opens with its title and ports, one short reason beside each device;
       derivations in doc/blocks.md, a section a block
     - every device, .subckt and .ends line compared with the parent commit: unchanged; the
       wl_driver and sense benches at tt print the same figures
   * - R28
     - a looser simulator setting judged by 10 % whatever the limit
     - medium
     - allowances per figure (errors equal; margins, hold0, hold1, VREF error within 2 mV; times
       within 10 % only twice that from the limit); ``make tight`` (benches/ngrun.py ``tight``,
       doc/tight.py) reruns macro and margin at the tight settings outside CI
     - README table "Tight settings", ``make tight``'s figures on 55b89ab at five corners against
       ``signoff sim`` of macro and margin at CI's settings: 198 of 200 within their allowance;
       margin1_mv 5.5 mV off at ss and 2.7 at fs (pending tight_margin1); hold1 within 0.3 mV
       (9.0 mV off in the first test at tt, note 91)
   * - SAE edge (third review's follow-up)
     - ctl_buf's output stage (8/4) is sized for about 150 fF; SAE's line is about 484 fF, so
       SAE rises in 566 (ff) .. 899 ps (ss) at the cell
     - medium
     - kept: every read row is judged on that edge (R25), and a faster edge kicks VREF harder
       while its error sits at 13.6 of 15 mV in the margin bench. The offset and sense benches
       still clock on an ideal 100 ps edge: moved onto the macro's, their cost went over CI's
       allowance (note 88); open, pending ``offset_sae_edge``
     - offset on the macro's edge (not landed, note 88): 5.27 mV at tt against 5.45 mV landed,
       5.10 at ss, 5.63 at ff, 5.13 at fs (limit 10); sf not run
   * - crossings
     - corners outside the five (ss cold, ff at 1.62 V and 85 C, passives against devices)
     - medium
     - ref_ac's loop-phase check at 100 Hz rejected a sound loop at ff with the 12 pF decap: the
       break inductor raised to 1 GH and the sweep from 1 Hz (note 73)
     - ``make crossings`` (doc/crossings.md, generated): every bound met at the four crossings;
       ref_ac at ff 83.4 degrees after the fix
   * - start-up
     - nothing holds a wordline off before the first clock edge; VREF is slow to settle
     - medium
     - RST_N low for 20 us with CLK running (datasheet, not written yet)
     - ``startup`` at every corner: rows ``startup_vref`` (<= 5 mV) and ``startup_wwl`` (= 0)
   * - planted faults
     - a check that nothing can fail
     - medium
     - a keeper as strong as its driver (caught by ``wbl_latch_write``), a write wordline before
       the first row (caught by ``sequencer_reset``), an RBL via left out of the layout (caught by
       LVS in ``signoff/column.toml``), the follower's mirror as pfet_01v8 (caught by ``tap_err``, R22)
     - the faults check of both ``signoff run``

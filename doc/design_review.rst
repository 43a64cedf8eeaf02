=========================
ratcol design review
=========================

1. Scope
========

The plan of the macro was reviewed before design work. The review worked concrete cases through the plan by
calculation; nothing was simulated in it. A second review of the plan, also by reading, added the cases C1 to C3,
each of which was then checked by the shortest simulation that shows it. The table below lists each
failing case, its severity, the fix taken and the bench or test that covers it. A bench named here runs in the
sign-off configuration unless the row says otherwise.

2. Findings
===========

The findings of both reviews are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 2.6 mV step the trim reaches only about 31 mV at ss_cold, so the 40 mV range fails at the slow
       corners.
     - high
     - The unit finger (0.42/0.6 um) gives a step of 5.3 mV at ss_cold and 5.0 mV at tt in the sa_trim bench,
       and the range is 61.8 mV or more at every corner in the CI run. Half a step is left by rounding, so the
       2 mV stretch row is not expected (2.36 mV worst of 20 samples).
     - sa_trim at all five corners (range_mv, both ends, step_mv), sa_offset (step_mv beside trimmed_mv).
   * - R2
     - A half-step finger that stays on during reads is zeroed by the search, so the residual is truncated.
     - high
     - The half-step finger is gated by CAL and conducts only during the search. The sa cell has a CAL port.
     - tests/test_search.py (known offset with and without the gated finger), sa_offset trimmed_mv at tt.
   * - R3
     - Finger gates on the data lines couple the tail swing into the inputs and reverse the trim step.
     - high
     - Finger gates are driven by the trim bits (complement on side B), drains on the internal nodes, sources on
       the tail. The data lines carry only the input pair.
     - sa_trim prints the data-line difference 50 ps after SAE at codes 0, 16 and 31: -3.4, 0.2 and 3.4 mV at
       tt in the CI run, against a trim of +76 to -80 mV, so the step keeps its sign.
   * - R4
     - NMOS stacks with D alone cannot write a 0.
     - high
     - wrdrv takes D and DB. DB comes from an inverter on the latched D in ctrl.
     - bitcell (failed_writes at every corner and sample, and the nominal row bitcell_write_nominal), the macro
       run's checkerboard errors at tt.
   * - R5
     - With the timer started from a CE-gated enable, a calibration with CE low fires no sense amplifier and every
       code runs to an end.
     - high
     - SAEN = CLK and (CAL or (CE and not WE)). Wordlines take CLK and CE and not CAL.
     - The macro run holds CE low through calibration and prints cal_q_toggles and the 16 codes. The calce
       bench runs the same calibration with CE high and WE toggling, outside the sign-off run.
   * - R6
     - A timer fired by every wordline makes writes move Q.
     - medium
     - SAEN includes not WE.
     - The macro run prints write_q_toggles and counts each toggle as an error of its pattern.
   * - R7
     - A read that never happens passes when Q already holds the expected word.
     - medium
     - A read counts only if every column's OUTP or OUTN fell in that cycle. Access is taken over the reads whose
       word is the inverse of the previous read's, so every Q bit moves.
     - tests/test_macro.py (one read that never fires gives one error), the macro run prints edges_found (32
       required).
   * - R8
     - The wordline overlaps the returning precharge, and the input latches reopen under a raised wordline.
     - medium
     - The timer ends the wordline (WLOFF) well before the falling edge, in reads and writes. The precharge
       returns only when CLK is low and a replica row, driven by WLEN and loaded like a wordline, is down.
     - The macro run prints overlap_cycles and overlap_ns and counts each overlap as an error of its pattern.
   * - R9
     - The calibration logic's clock power is missing from the power figure.
     - medium
     - The logic clock passes a kit clock gate (sky130_fd_sc_hd__dlclkp_1) enabled by CAL, in transistors.
     - The macro run's power window at tt (avg_mw).
   * - R10
     - The kit's sf and fs corners are the reverse of the plan's first reading.
     - medium
     - The corners are fs_cold (weakest pass gate, strongest pull-up) and sf_hot. The timer margin is set at
       ss_cold and fs_cold.
     - The macro run prints split_min_mv at every corner.
   * - R11
     - The CPU budget exceeds the CI aim.
     - medium
     - The per-cycle cost was measured on a five-cycle macro transient before the benches were frozen. Long
       benches carry their own minutes.
     - The README records the measured CPU time of every bench (see also R13).
   * - R12
     - CLK to WLEN cannot fit 0.30 ns at ss.
     - low
     - The stage is budgeted at 0.75 ns and WLEN and SAEN take their own clock branch ahead of the latch clock
       buffer.
     - The macro run at ss_cold and ss_hot prints clk_to_wlen_ns and wlen_to_sae_ns beside access_ns.
   * - C1
     - The 25 mV minimum split, the wordline and precharge overlap and Q toggles in writes were printed with no
       limit, so a timer firing on 5 mV passes every row.
     - high
     - The macro run counts as an error every read with less than 25 mV at SAE in any column, every cycle
       with an overlap and every Q toggle in a write cycle.
     - The macro run's checkerboard, inverse and walking errors at every corner.
   * - C2
     - The trim step scales with VDD - Vt while the offset does not, so a trim set at one supply end leaves a
       larger residual at the other.
     - medium
     - The sa_crossing bench trims at 1.62 V and -40 C and reads at 1.98 V and 85 C, and the reverse, on 20
       fixed-seed mismatch samples. The case held: see the design notes (trim set at one end of the range).
       The fix and the recalibration rule are open.
     - The project's own row sa_offset_crossing (4 mV, the trimmed-offset limit), listed as unmet in the
       pending list with its figure.
   * - C3
     - Input setup and hold were undefined although the input latches close after their own clock buffer.
     - medium
     - The datasheet sets a setup time of 1.0 ns and a hold time of 0.3 ns for A, D, WE and CE. The pattern
       benches change the inputs alternately at the hold limit after one edge and at the setup limit before the
       next. A 0.3 ns hold does not suit flip-flops on the same clock; the flop bench changes every input
       0.2 ns after the rising edge, as such flip-flops would, and runs outside the sign-off run at ss_cold
       and sf_hot (make flop). Setup and hold measured at every corner (make setuphold, doc/setuphold.txt) are
       at most 0.05 ns each, so the datasheet's 1.0 ns and 0.3 ns keep 0.95 ns and 0.25 ns of margin.
     - The macro run at every corner; make flop; make setuphold.
   * - R13
     - CI cannot land on a 2-core machine: 18 macro transients used about 330 CPU minutes.
     - high
     - One macro run per corner carries every whole-macro figure (a command bench, macro), the step guard is
       held to a window around each calibration decision, set per corner, and the step may grow to 1 ns
       elsewhere. The power window runs at tt alone. The 1 ns step was checked at tt against the 100 ps step on
       the same circuit: every code 15 in both, errors 0 in both, access 1.3928 against 1.3958 ns, power 0.8778
       against 0.8765 mW, with 21,838 time points against 29,048.
     - The sign-off run's CPU per run, summed, and the 2-core estimate in the README.
   * - R14
     - The timer waits for a near-full swing (1.67 V at tt), so the trim buys nothing.
     - high
     - The delay chain is gone: SAE comes from the start signal through a weak NAND stack, which falls with the
       cell, and a read's wordline ends one gate after SAE. On the short bench (schematic) the smallest split at
       SAE fell from 1.60 V to 145 mV at ss_cold and from 1.52 V to 179 mV at fs_cold, ss_cold now being the
       smallest, and CLK to Q at ss_cold from 2.00 to 1.49 ns. The write's wordline keeps its pulse, with 0.60 ns
       of margin at ss_cold.
     - The macro run prints split_min_mv and access_ns at every corner; every read under 25 mV is an error.
   * - R15
     - The whole-macro calibration runs on matched amplifiers, so every decision is a numerical tie.
     - medium
     - A macro run with one fixed mismatch draw at tt, with and without the step guard (make mismatch).
     - make mismatch, recorded in section 3.
   * - R16
     - The 8 um input pair kicks the high data line down by about 0.45 V when it fires.
     - medium
     - The sizing loop weighed the kick against the trimmed offset. Its best point lowered the objective by 2.9 %
       only and raised the kick, so the first-cut sizes stay. A run without the step-spread constraint cut the
       kick to 337 mV at the cost of the crossing row. The kick needs a change of circuit, not of size.
     - make size (doc/sizing_record.txt); sa_trim prints the data-line kick.
   * - R17
     - make test and make demo fail on a fresh machine.
     - medium
     - Both install the project's packages first (make packages), and make demo follows the macro run's progress
       (phase and simulated time) while it runs.
     - .ci/run on a clean clone with an empty HOME calls make test.
   * - R18
     - The .noise estimate of the latch noise (2.1 to 4.1 mV rms) is implausibly high.
     - medium
     - sa_offset prints noise_tran_uv beside noise_uv: the sigma of an S-curve of decisions under seeded
       noise sized from gm at the latch's own bias (design notes, section 2.3).
     - The sign-off run (20 samples at tt, commit 1a9fca4): transient estimate 0.19 to 2.04 mV rms (median 0.69)
       against the .noise estimate's 2.14 to 4.13 mV. make yield's sa_offset runs at the other corners: 0.02 to
       1.24 mV (ss_hot), 0.10 to 0.97 (fs_cold), 0.17 to 1.08 (ss_cold, 18 of 20 samples) and 0.33 to 2.01 mV
       (sf_hot). The model and its yield take the transient figure.
   * - R19
     - A fault aimed at a macro row reruns five macro transients.
     - low
     - The write-data fault is aimed at bitcell_write_nominal, a project row on the bitcell bench without mismatch.
     - The fault write_data_swap.
   * - R20
     - The extracted slice raises a macro run's memory past the budget.
     - high
     - A whole macro run with the extracted slice at ss_cold peaked at 4.9 GB (3.4 GB with the schematic), and
       the recalibration run, which is not part of the sign-off run, at 6.2 GB. make signoff gives signoff one
       CPU for every 5 GB of free memory; the CI run's largest process held 4.46 GB.
     - The ss_cold run outside CI and the sign-off run.
   * - R21
     - A macro run with the extracted slice exceeds 20 CPU minutes.
     - medium
     - The guard windows are set per corner around SAE and the decisions, and every run proves them (guard_lead_ns
       and guard_tail_ns, which fail the run when negative; at least 0.21 and 0.035 ns at every corner in the CI
       run). Narrowing the window from 1.6 ns to 0.55 ns at tt (and dropping the slice's wire loads) cut a
       schematic run from 1537 to 1226 CPU s with every code, error and access unchanged but for 5 ps of
       access. The extracted runs still took 26 to 35 minutes each in the first clean-clone run, and 21.9 to
       26.0 minutes with the guard at 20 ps (156 CPU minutes for all of .ci/run). Device bypass, a 2 ns step
       ceiling and a guard corner every 30 ps, each checked against a whole run at tt (design notes, 1.25), took
       them to 16.4 to 19.7 minutes in the CI run (130.8 CPU minutes for all of .ci/run, 36.5 minutes of wall
       time on 8 cores), with the same codes and errors at every corner. The model's block simulations then added
       30 to 40 s to every run; with the guard corner every 40 ps the runs took 16.8 to 20.0 minutes in the
       sign-off run on commit 1a9fca4 (147.4 CPU minutes for all of .ci/run, 40.1 minutes of wall time), with
       the same codes, errors and access as before at every corner.
     - The sign-off run's CPU per run in the README.
   * - R22
     - Two circuit faults are planted where their rows cannot see them.
     - medium
     - The trim slip is planted inside the sa leaf (side B's drivers take TB), and the write-data swap in the
       slice's netlist and in layout/slice.tcl alike.
     - The faults trim_complement and write_data_swap.
   * - R23
     - No planted fault moves a figure of the model.
     - medium
     - A model bench runs the model's block simulations and the model at every corner with no macro transient
       (about 40 CPU s a corner). Its project rows hold the model's split at SAE (at least 25 mV) and its trim
       range (at least 40 mV, from the drawn slice's trim ends). The trim slip is planted again in the sa leaf and
       in layout/slice.tcl alike, so the drawn slice carries it: the model's trim range fell from 127.8 to
       -2.3 mV at tt (model bench, run outside CI on the patched copy).
     - The fault drawn_trim_slip, aimed at model_trim_range.
   * - R24
     - RST_N asserted during a write corrupts the word.
     - medium
     - CAL reaches WLEN, PCH_B, SEL and SAEN only through a latch that is open while CLK is low. The recalibration
       run asserts RST_N 1 ns into the write of word 15, moves the supply, recalibrates and reads back every word.
     - make recal, recorded in section 3.

   * - C4
     - The routed calibration logic settles a new trim code about 3.1 ns before the next sense enable at the
       slow corner, against the 4 ns that the plan allows (trim outputs 2.8 ns after the falling edge at the
       ss_100C_1v60 Liberty corner, CLK to SAE 0.9 ns at ss_cold).
     - low
     - None. The trim lines need only settle before SAE; the flow bench times them against an output delay 2 ns
       before the next rising edge in the flow's constraints, which they meet with 0.24 ns of setup slack. The macro
       runs take the logic in d_cosim with a 300 ps delay and do not see the routed delay.
     - The flow bench (setup_slack_slow_ns).
   * - C5
     - Trimmed offsets beyond the limit at corners other than tt, where the specification's row does not look:
       one of 20 samples trimmed to 4.32 mV at fs_cold in a run of the sa_offset bench during the model's work.
     - low
     - None in the circuit. make yield runs the 20 samples at every corner and the model's 500 samples, and
       records the share of columns within 4 mV and every failure.
     - make yield, recorded in doc/yield_record.txt and section 3.

   * - R25
     - The trimmed offset was signed off on the amplifier leaf between 2 kohm sources; the drawn slice's step is
       about twice the leaf's, so half a step exceeds 4 mV at several corners.
     - high
     - sa_offset, sa_crossing and sa_drift simulate the amplifier inside the extracted slice under read conditions
       (precharge released, pair 0 selected, the split stepped onto a floating bitline, SAE from the timer into
       16 amplifiers' load) after a search under calibration conditions. The first drawing gave 9.11 mV worst of
       20 at tt (design notes, 1.33). The redrawn slice gives 5.86 mV at tt, 5.32 mV at ss_cold and 5.09 mV at
       fs_cold; these rows stay open.
     - sa_offset_trimmed (tt) and sa_offset_trimmed_cold (ss_cold, fs_cold, 10 samples each), signoff/pending.
   * - R26
     - The slice was 202 um tall, XA and XB carried 31 fF of wire each, SAE rose over about 0.5 ns and 1.29 ns of
       the 2.19 ns access at ss_cold came after SAE.
     - high
     - The slice is redrawn by hand, 73.75 um tall, XA and XB at 8.66 and 8.80 fF, the output latch beside the
       latch outputs. The SAE driver is three times stronger (0.13 ns edge at ss_cold into the offset bench's
       load). The read-path targets after SAE (0.25 ns to the decision, 0.35 ns to Q, 1.6 ns access) are not
       reached yet; the 8 fF wire rows stay open.
     - slice_height, slice_xa_wire and slice_xb_wire (slice configuration); the macro run's access and read-path
       figures at every corner.
   * - R27
     - The input pair was not common-centroid and the matched nodes differed by up to 65 %.
     - high
     - Two-dimensional common-centroid pair with dummies, mirrored latch and routing, symmetric crossings of SEL and
       SEL_B, a guard ring. The worst matched pair now differs by 2.90 % (each bitline's coupling to SEL, 0.001 fF
       from the other pair's select gates in a slice extracted alone) against the 2 % row, which stays open.
     - slice_matching (slice configuration, the matching bench on the extraction).
   * - R28
     - The layout script placed devices by a row template and routed by a track assigner.
     - medium
     - layout/slice.tcl places each device and draws each wire itself; one procedure draws a transistor.
     - Reading the script.
   * - R29
     - The wordline rose while the precharge still conducted (up to 55 ps at device thresholds).
     - medium
     - WLEN and TRIG wait for PCH_B itself (a NAND3 with PCH_B, an a22o for TRIG), and the precharge is released
       two stages from CLK. The macro run counts every overlap at device thresholds (wordline above 0.45 V while
       PCH_B is below VDD - 0.45 V) into its errors.
     - The macro run's overlap figure and error count at every corner.
   * - R30
     - The split budget ignored the cell's mismatch: one draw left 41.6 mV on the weakest cell at ss_cold.
     - medium
     - The bitcell bench reads its cell through ctrl's enable gates and the timer, loaded as in the macro, and
       prints the split at SAE. Its mean less three sigma is 11.3 mV at ss_cold and 5.0 mV at fs_cold against
       25 mV, because one sigma of the cell's read current is about 30 % of the split. No fix yet: a longer sense
       delay or a cell with less spread is needed.
     - bitcell_split (ss_cold, fs_cold, 20 samples, statistic 3sigma), signoff/pending.
   * - R31
     - Ctrl-C left make demo's simulation running, and the README's commands failed under a login shell.
     - medium
     - The packages go into a virtual environment under build/, which every bench runs from, and make demo runs
       in the foreground in its own folder.
     - The README's two commands in a fresh clone under bash -lc with an empty HOME.
   * - R32
     - The logic bench did not check the majority vote.
     - medium
     - The logic bench injects one wrong decision per trial bit at every vote position in turn, and the Icarus
       search test injects one at each of votes 0, 1 and 2. A second fault replaces the vote by the last decision.
     - The faults majority_vote and last_decision, aimed at logic_bench; tests/test_cal_rtl.py.
   * - R33
     - The model's timer and split are not conservative, and its regeneration law is not exercised below 5 mV.
     - medium
     - Not done yet: the model's blocks still take the first drawing's slice loads, the regeneration fit starts
       at 10 mV and the noise is typed in.
     - Open (signoff/pending, model_stages).
   * - R34
     - The sizing loop sized nothing, and ran on the amplifier alone.
     - medium
     - Not done yet. Hand trials of the input pair and the trim unit on the schematic slice are recorded in the
       design notes (1.34); none keeps the step under 5 mV at every corner with the range held.
     - Open (signoff/pending, sizing_slice).
   * - R35
     - The macro bench ran only at the corners it named (a step-guard window keyed by corner name).
     - low
     - The guard window follows the corner's own calibration timing.
     - The macro bench at a corner outside the configuration, run outside CI.
   * - R36
     - The crossing row's cause was misstated, and two attempts were untried.
     - medium
     - The crossing bench now simulates the drawn slice: 83.0 mV worst on the first drawing and 16.66 mV on the
       redrawn slice (tt process, 20 samples). The untried attempts wait for the trim's re-sizing.
     - sa_offset_crossing, signoff/pending.

3. Runs outside the sign-off run
================================

These runs are make targets or single `signoff sim` runs of one bench. They are not part of CI. The runs of R5, R8
and C3 were made on the first cut (schematic, the first timer and ctrl, separate pattern benches), and the others
except R29, R31 and R35 on the first drawing of the slice, with the wordline and precharge on parallel paths; none
of them has been repeated on the present design unless its row says so.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 60

   * - Case
     - Run
     - Corner
     - Result
   * - R29
     - short control-path bench before and after the wordline waited for the precharge (previous ctrl rerun by
       hand, overlap measured with the macro's own code), then whole macro runs
     - tt, ss_cold, sf_hot, ff at 1.62 V and 85 C
     - Before: a wordline above 0.45 V while PCH_B was below VDD - 0.45 V for 29 ps (tt), 85 ps (ss_cold), 56 ps
       (sf_hot) and 22 ps (ff, 1.62 V, 85 C). After: no overlap, release margins 0.24, 0.38, 0.19 and 0.25 ns, no
       read or write error. Whole macro at tt and ss_cold on the first drawing: errors 0, no overlap, access 1.627
       and 2.469 ns.
   * - R35
     - the macro bench at ff, 1.62 V, 85 C from a configuration outside the project (not committed)
     - ff_hot_low
     - The step guard's window came from the corner's own calibration timing (0.363 to 1.272 ns). Errors 0, no
       overlap, access 1.641 ns, model error 3.78 %, every code 16 (first drawing of the slice).
   * - R31
     - make test and make demo in a fresh clone under bash -lc with an empty HOME and only /usr/local/bin,
       /usr/bin and /bin on PATH
     - tt
     - make test: 354 tests passed from the clone's own virtual environment. make demo interrupted after about
       70 s with SIGINT to make's process group: 5 s later no make, signoff, bench or ngspice process of the clone
       was left. One make demo ran to its end before its last step, which read the wrong log, was corrected; the
       corrected target was not run to its end again.
   * - R5
     - make calce (CE high, WE toggling through calibration)
     - tt
     - Code 15 in all 16 columns, 32 Q toggles during the search, errors 0. The checkerboard bench at tt (CE low
       through calibration), in the whole sign-off run of a clean clone: code 15 in all 16 columns, 32 Q
       toggles. The codes and toggles match.
       Before the step guard (design notes, calibration codes followed the simulator's steps) the two runs
       ended at codes 21 and 28.
   * - R8
     - make late (every input 0.1 ns before the falling edge)
     - fs_cold, sf_hot
     - errors 0 at both corners: no word error, missed or weak read, overlap or Q toggle in a write.
       Calibration codes 15 (fs_cold) and 16 (sf_hot) in every column. An earlier pair of runs with device
       bypass on and no step guard also gave errors 0.
   * - C3
     - make flop (every input 0.2 ns after the rising edge)
     - ss_cold, sf_hot
     - ss_cold: errors 0, calibration code 15 in every column. sf_hot: errors 0, code 16 in every column.
       Inputs driven by flip-flops on CLK are captured at both corners; the setup and hold limits themselves
       are not measured yet.
   * - R15
     - make mismatch (one fixed mismatch draw, seed 1, extracted slice; guarded run with a 10 ps guard, then
       the same draw unguarded)
     - tt
     - Codes 16, 18, 14, 12, 17, 15, 20, 18, 15, 13, 16, 15, 13, 14, 14, 16 (columns 0 to 15), so the columns no
       longer end alike; 48 Q toggles during the search; checkerboard errors 0, smallest split 102 mV, access
       1.49 ns, guard margins 0.21 ns before SAE and 0.04 ns after the last decision. Whether each code follows its
       column's own offset was not measured: the column amplifiers' offsets in this draw are not known outside
       the run. The same draw without the step guard (make mismatch, its second run, mismatch_unguarded, on
       commit a13af51, before device bypass and the 2 ns step ceiling) ended at the same 16 codes with 50 Q
       toggles during the search, checkerboard errors 0, smallest split 102.3 mV and access 1.494 ns. With
       real offsets the guard did not move a code in this draw. It stays in every run: the sign-off runs
       simulate matched amplifiers, whose decisions turn on residuals as small as the simulator's step error,
       and there removing the guard moved every code (design notes, calibration codes followed the
       simulator's steps). One draw was run; other draws were not.
   * - C5
     - make yield (20 sa_offset samples at each corner, then 500 model samples of 16 columns a corner calibrated
       by the trim-search RTL, seed 1; doc/yield_record.txt)
     - every corner
     - Columns within 4 mV after trim: 99.99 % at tt (one of 8,000, -4.19 mV), 100 % at ss_cold, ss_hot, fs_cold
       and sf_hot; worst residual 3.41 to 4.19 mV. Decision noise from the transient estimate, 0.59 to 1.04 mV rms
       (root mean square of the samples). Two of 20 transistor samples at ss_cold stopped in the noise
       estimate and were left out (listed in the record). Among the transistor samples themselves the worst
       trimmed offset was 2.36 mV at tt, 3.77 at ss_cold, 3.15 at ss_hot, 4.32 at fs_cold (sample 9) and 1.86 at
       sf_hot. Only the three-vote search (V = 3) was run.
   * - R24
     - make recal (RST_N asserted 1 ns into the write of word 15, supply moved from 1.8 to 1.62 V while RST_N is
       low, second calibration, every word read back; extracted slice, 10 ps guard over every corner's window)
     - tt
     - recal_errors 0: every word, word 15 included, read back equal, with no weak or missed read; the second
       calibration took 17 cycles and ended at code 16 in every column. A first run with tt's guard window
       failed its own guard check at 1.62 V (design notes, 1.24) after the same read-back. ngspice holds one
       temperature per transient, so the run moves the supply alone; the temperature moves are covered by the
       drift record below.
   * - C2
     - make drift (20 samples of the amplifier alone, trim at 1.8 V and 27 C, read at 1.62, 1.8 and 1.98 V and
       seven temperatures from -40 to 85 C, schematic)
     - tt process
     - The trimmed offset stays within 4 mV at every supply from -15 C to 65 C; worst 5.23 mV at 1.98 V and
       -40 C, 4.38 mV at 1.62 V and 85 C (doc/drift_record.txt). Rule: recalibrate by a pulse on RST_N after a
       temperature move of more than 38 C from the calibration.
   * - Crossings
     - make crossings: bitcell (nominal), sa_trim, sa_offset (nominal), slice_trim and the short control-path
       bench at ss, 1.62 V, -40 C and at ff, 1.62 V, 85 C
     - ss_cold, ff_hot_low
     - bitcell: no flip, no failed write at either (write 0.16 and 0.11 ns). sa_trim range 80.0 and 63.0 mV.
       sa_offset first failed at ss_cold with Q undecided (design notes, 1.13) and after the fix gave 1.74 mV
       trimmed; 0.06 mV at ff_hot_low. slice_trim (extracted) 195.6 and 137.1 mV. Short bench with the extracted
       slice: no read or write error, smallest split 201 and 190 mV, CLK to Q 2.22 and 1.47 ns. The bitcell,
       sa_trim and sa_offset runs were made before the merge of the new timer, which none of them contains.
   * - C3
     - make setuphold (short control-path bench, the drawn slice extracted, the present ctrl)
     - 5 corners
     - Worst setup 0.05 ns, worst hold 0.05 ns (doc/setuphold.txt), against the datasheet's 1.0 ns and 0.3 ns.
       On the first drawing with the earlier ctrl the worst setup was 0.25 ns (A at ss_cold).
   * - R16
     - make size (36 evaluations, seed 1, amplifier alone, schematic)
     - ss_cold, tt, sf_hot
     - Best point lowers the objective by 2.9 % and raises the kick from 462 to 489 mV; the first-cut sizes stay
       (doc/sizing_record.txt).

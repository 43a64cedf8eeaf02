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
     - bitcell (failed_writes at every corner and sample), checkerboard errors at tt.
   * - R5
     - With the timer started from a CE-gated enable, a calibration with CE low fires no sense amplifier and every
       code runs to an end.
     - high
     - SAEN = CLK and (CAL or (CE and not WE)). Wordlines take CLK and CE and not CAL.
     - The pattern benches hold CE low through calibration and print cal_q_toggles and the 16 codes. The calce
       bench runs the same calibration with CE high and WE toggling, outside the sign-off run.
   * - R6
     - A timer fired by every wordline makes writes move Q.
     - medium
     - SAEN includes not WE.
     - Pattern benches print write_q_toggles and count each toggle as an error.
   * - R7
     - A read that never happens passes when Q already holds the expected word.
     - medium
     - A read counts only if every column's OUTP or OUTN fell in that cycle. The access bench writes a word and its
       inverse and alternates reads.
     - tests/test_pattern.py (one read removed gives one error), access prints edges_found (32 required).
   * - R8
     - The wordline overlaps the returning precharge, and the input latches reopen under a raised wordline.
     - medium
     - The timer ends the wordline (WLOFF) well before the falling edge, in reads and writes. The precharge
       returns only when CLK is low and a replica row, driven by WLEN and loaded like a wordline, is down.
     - Pattern benches print overlap_cycles and overlap_ns and count each overlap as an error.
   * - R9
     - The calibration logic's clock power is missing from the power figure.
     - medium
     - The logic clock passes a kit clock gate (sky130_fd_sc_hd__dlclkp_1) enabled by CAL, in transistors.
     - power at tt (avg_mw).
   * - R10
     - The kit's sf and fs corners are the reverse of the plan's first reading.
     - medium
     - The corners are fs_cold (weakest pass gate, strongest pull-up) and sf_hot. The timer margin is set at
       ss_cold and fs_cold.
     - Pattern benches print split_min_mv at every corner.
   * - R11
     - The CPU budget exceeds the CI aim.
     - medium
     - The per-cycle cost was measured on a five-cycle macro transient before the benches were frozen. Long
       benches carry their own minutes.
     - The README records the measured CPU time of every bench.
   * - R12
     - CLK to WLEN cannot fit 0.30 ns at ss.
     - low
     - The stage is budgeted at 0.75 ns and WLEN and SAEN take their own clock branch ahead of the latch clock
       buffer.
     - access at ss_cold and ss_hot prints clk_to_wlen_ns and wlen_to_sae_ns.
   * - C1
     - The 25 mV minimum split, the wordline and precharge overlap and Q toggles in writes were printed with no
       limit, so a timer firing on 5 mV passes every row.
     - high
     - The pattern benches count as an error every read with less than 25 mV at SAE in any column, every cycle
       with an overlap and every Q toggle in a write cycle.
     - checkerboard, inverse and walking errors at every corner.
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
       and sf_hot (make flop). Setup and hold measured at every corner are on the pending list.
     - checkerboard, inverse and walking at every corner; make flop.

3. Runs outside the sign-off run
================================

These runs are make targets, each a `signoff sim` of one bench at one corner on the schematic. They are not part
of CI.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 60

   * - Case
     - Run
     - Corner
     - Result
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

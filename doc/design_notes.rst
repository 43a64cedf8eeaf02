=====================
ratcol design notes
=====================

1. Design failures
==================

Each failure met while the first cut was built is listed with its cause and its fix. The runs named are
schematic simulations at the typical corner unless stated otherwise.

1.1 Sense enable stuck high
---------------------------

The first timer drove SAE through the NAND with SAEN and two inverters, so SAE was the NAND's output and stayed
high whenever SAEN was low. The sense amplifiers never reset between cycles. The driver now has three inverters
after the NAND (fanout of about three each), so SAE is the AND of the delay tap and SAEN.

1.2 Precharge released together with the wordline
--------------------------------------------------

PCH_B was first made by two NOR gates and a buffer from the enable clock branch. The two-high PMOS stack of the
NOR charged the 120 fF precharge line so slowly that PCH_B crossed mid-rail at the same time as the selected
wordline, and the precharge fought the cell for about 0.2 ns. PCH_B now has its own branch from CLK: an inverter,
an a21o gate with the replica wordline and CAL, and a clkinv_8 driver. It crosses mid-rail about 0.13 ns before
the wordline at the typical corner.

1.3 Timer far slower than the bitline
-------------------------------------

Six inverters with 0.5 um channels fired SAE about 1.5 ns after the wordline. With about 17 fF on each data line
and bitline, the read current discharges the low side to ground within 0.5 ns, so the amplifiers waited on a full
swing. The chain now uses 0.25 um channels.

1.4 Analyses run twice in batch mode
------------------------------------

ngspice in batch mode runs the netlist again after a control block that ran an analysis itself, and the second
pass reports every parameter measure as failed. Every control block of the benches ends with quit.

1.5 Symmetric cells at the operating point
------------------------------------------

Without mismatch a 6T cell starts at its metastable point, and a write from there gives no meaningful write time.
The bitcell bench times only the two writes that flip a state set by an earlier write. The same metastable cells
draw about 1 mA from VDD at the operating point of the whole macro, which the transients settle within the first
cycle.

1.6 Macro transients too slow for the sign-off run
--------------------------------------------------

The first checkerboard deck set a 20 ps step and let ngspice cut trtol to 1 for the XSPICE bridges of the
calibration logic. At the typical corner it had not finished 556 ns after 40 CPU minutes. Three changes brought a
whole checkerboard to about 18 CPU minutes and then lower: a 100 ps step ceiling, which leaves the step to the
truncation-error control at every edge, `set xtrtol=7`, which keeps the default trtol with the bridges present,
and device bypass, which skips transistors whose terminals did not move. The run with the first two changes gave
the same words, codes and calibration length as expected. The cost per cycle is recorded in the README.

1.7 Calibration ran to code 0 at the slow corners
-------------------------------------------------

In the first whole-macro checkerboard runs at fs_cold and ss_cold every column's search ended at code 0 with no
Q toggle during calibration, although reads were correct. The trim fingers of that first amplifier were 4 um long
and their gates hung directly on the trim lines, up to 230 fF on one kit buffer. The tail's fall coupled through
the conducting fingers and pulled the trim line of code 16 from 1.62 V down to about 1.0 V at every sense
enable. An amplifier simulated alone with ideal trim sources decided both ways at fs_cold, so the fault lay in the
drive of the fingers, not in the search. The amplifier now has shorter fingers (0.6 um) with a local inverter
driving each group's gate. A column with that amplifier, its trim lines on kit buffers, run at fs_cold in
calibration conditions at code 0, now decides Q = 0 as it should.

1.8 Trim set at one end of the range misses the offset limit at the other
-------------------------------------------------------------------------

Calibration runs once after reset, so a trim found at 1.62 V and -40 C must still hold the 4 mV offset limit at
1.98 V and 85 C, and the reverse. The sa_crossing bench (20 fixed-seed mismatch samples at the tt process, two
ngspice processes per sample on the same seed) trims at one end and reads at the other. In its first run on the
schematic the worst sample read 6.5 mV, and 5 of the 20 samples were above 4 mV, while the offset read where the
trim was set stayed within 2.5 mV. The trim step is about 5 mV at tt, set by the range row at the slow corners,
so rounding alone can leave 2.5 mV. The codes found at the two ends differ by one in the worst
samples. Three attempts at the cause were made on the sa_crossing bench, each on the amplifier alone with every other size
unchanged (schematic, 20 samples at tt).

- Attempt 1, the first cut with 0.42/0.6 um trim units: 6.52 mV worst, 5 of 20 samples above 4 mV. The step is
  5.3 mV at ss_cold, 5.0 mV at tt and 4.2 mV at sf_hot (sa_trim), a spread of about 24 % between the ends.
- Attempt 2, a smaller step from 0.85 um units: 20.6 mV worst, 18 of 20 samples above. The step did not shrink
  in proportion but collapsed at the hot corner (range -0.4 mV at sf_hot, 19.8 mV at tt, 31.8 mV at ss_cold). A
  conducting unit draws channel charge from the internal node as the tail falls, which opposes its current, and the
  longer unit carries more of it, so the two effects cancel where the current is weakest.
- Attempt 3, 0.45 um units, so the current outweighs the channel charge: 5.35 mV worst, 3 of 20 samples above. The
  step now tracks (9.3, 9.5 and 8.7 mV at ss_cold, tt and sf_hot, a spread of about 8 %), but it is nearly twice
  the first cut's, so rounding alone leaves up to 4.7 mV and sa_offset's trimmed offset rose to 3.89 mV worst of 20
  against the limit of 4 mV (2.36 mV with the first cut).

The first cut's units stay: attempt 3 trades the trimmed row's margin for a crossing figure that still misses, and
the sizing loop found no sizes that lower the spread without losing range or regeneration time (doc/sizing_record.txt).
The row stays unmet with its best figure, and recalibration after a move of supply or temperature is the rule. The
sa_drift bench (make drift) trims 20 samples at 1.8 V and 27 C and reads them across the range: the offset stays
within 4 mV at any supply from -15 C to 65 C, and reaches 5.2 mV at 1.98 V and -40 C (doc/drift_record.txt).
A calibration therefore holds for a temperature move of 38 C with any supply move, and must be repeated, by a
pulse on RST_N, after a larger one.

1.9 Calibration codes followed the simulator's steps
----------------------------------------------------

With the amplifier of 1.7 the whole-macro checkerboard at tt (CE low through calibration) ended at code 28 in
every column, while the same calibration with CE high and WE toggling (calce) ended at code 21, with Q changing
at almost every decision, and the amplifier alone predicts about 15. The raw files showed the transient stepping
about every 100 ps straight through the sense decision, against a regeneration time of some tens of
picoseconds, so a decision on a few millivolts followed the step pattern: the WE edges of calce, which fall in
every other cycle, set breakpoints and flipped the decisions in step with them. The macro benches now carry a
step guard, a dummy source with a corner every 10 ps from 0.6 ns to 2.2 ns after each calibration edge (and
every 25 ps in the reads of the access bench). With the guard both runs at tt ended at the same code in every
column with the same 32 Q toggles: code 16 with device bypass, code 15 without it. Bypass was then off in the
macro benches until the amplifier, timer and slice of later notes were in place, when it left every code as it was
(1.25). The guard makes a macro bench about twice as slow; the README has the times.

While this was traced, the write driver was changed so that its enable device, not its data device, sits on the
data line. The data device's inner node then no longer hangs on one data line or the other as D changes, and
each data line sees the same off drain in reads and calibration whatever D is. This was not the cause of the
codes above, which the runs with the guard showed.

1.10 The sign-off run ran out of memory
---------------------------------------

The first whole sign-off run started eight macro transients at once, one for each CPU, and each holds about
3.4 GB from the start: the kit's transistor models are set up for each of the macro's several thousand devices.
The kernel ended several of them for lack of memory, and their benches gave no figures. The make target of the
sign-off run now gives signoff only as many CPUs as the free memory holds at 4 GB a simulation (five on a
machine with 24 GB), and signoff runs that many simulations at once. The same target also handed the included
limits file to signoff as a configuration of its own; it now runs the configurations only.

1.11 The output latch loaded the amplifier by its stored state
--------------------------------------------------------------

The first output latch was a NAND set-reset pair with OUTP and OUTN on its gates. The gate load each output saw
depended on the state held in the latch, so the amplifier's offset moved with the previous Q, by about 1.3 mV in
the offset bench of the first amplifier. The latch now takes OUTP and OUTN through two identical inverters, both
low before SAE, which drive set and reset pull-downs against a weak holding pair, so the amplifier's load no longer
depends on Q.

1.12 The macro run lost its truncation-error setting
----------------------------------------------------

The first deck of the one-run macro bench left out `set xtrtol=7`, which the pattern decks had carried since 1.6,
so ngspice cut trtol to 1 for the XSPICE bridges again. The run was stopped and the setting restored in the deck
that the bench writes.

1.13 The offset bench was too short for the slow crossing
---------------------------------------------------------

At ss, 1.62 V and -40 C, a crossing the operating range allows but no locked corner holds, the sa_offset bench
failed with Q undecided (1.06 V of 1.62 V) 1.5 ns after SAE on a split near the offset. The amplifier and the output
latch were still resolving; nothing was stuck. Each decision of the bench now runs 2 ns after SAE, and the same
crossing then gave a trimmed offset of 1.74 mV.

1.14 The trim complement drawn with the wrong PMOS
--------------------------------------------------

The kit's inverter, which the slice uses for the trim complement, has a high-threshold PMOS. The first layout drew
a plain PMOS there and LVS refused the five inverters. layout/slice.tcl now draws that device in the kit's
high-threshold type.

1.15 Unbalanced wiring gave the drawn amplifier a 31 mV offset
--------------------------------------------------------------

The first extraction of the slice read 31 mV of offset at code 16 in slice_trim, against -5 mV on the schematic,
and code 0 ran past the bench's bracket. XA and XB differed by 3 fF: the metal 2 track grid sat 0.1 um off the
slice's centre line, and the two sides' nets had tracks of different lengths and neighbours. The grid is centred,
the two nets of every mirrored row take mirrored tracks of equal length, and the calibration drivers moved away from
OUTP and OUTN. The offset at code 16 is now between -4 and +1 mV over the five corners.

1.16 The drawn output path is about twice as slow as the schematic's
--------------------------------------------------------------------

In the extracted slice, OUTP to Q took 0.80 ns at ss_hot against 0.36 ns on the schematic with its estimated wire
loads. XA and XB carry about 31 fF of wiring each and the output latch's inner node about 8 fF, because the slice is
202 um tall with one device to a row in most rows, so its data lines run about 32 um instead of the 12 um the
schematic's loads assumed. Reordering the output latch and spreading its tracks brought it to 0.73 ns. slice_trim
reads Q 2.9 ns after SAE. The slowdown is not fixed; the macro's access with the extracted slice carries it.

1.17 Two trim benches disagree on the trim's reach
--------------------------------------------------

At tt, sa_trim (the amplifier alone, its data lines driven through 2 kohm with 20 fF) reads +76 and -80 mV at codes
0 and 31, while slice_trim (the whole slice, its bitlines driven through 1 kohm with 20 fF and the column mux
between) reads +166 and -157 mV on the slice's schematic and about the same on its extraction. Both use the same
amplifier, trim complement and split definition, so the difference lies in how the data lines are held while the
amplifier decides. The likely cause, not isolated by a run, is the input pair's kick: behind the mux the data lines
carry little capacitance of their own, so the tail's fall pulls the input gates down further and the pair's
transconductance during integration falls, while the fingers, driven by their own inverters, keep their current.
The same finger imbalance is then worth more input voltage. It matters because calibration holds the data lines on the
precharge and a read leaves them floating on the bitlines, so the residual after calibration can differ in a read;
the sa_offset bench searches and reads with the same 2 kohm source.

1.18 Sizing decks stopped on the kit's model check
--------------------------------------------------

The first block simulations of the sizing loop stopped at ss_cold with "Fatal: Pclm = -4.09 is not positive" on
the 16-unit trim group. signoff runs ngspice with a .spiceinit that sets ng_nomodcheck and ngbehavior=hsa, and the
loop's own decks lacked it. The loop's work folder now gets the same settings.

1.19 A small input pair is overpowered by the trim
--------------------------------------------------

With a 2.7 um input pair the 31 trim units of one side outweighed the pair at ss_cold, and Q never flipped at code 0
even with 0.5 V of split. The sizing loop bounds the input pair at 3 um or more, and an evaluation that finds no flip
within 400 mV is recorded as failed and counted as infeasible.

1.20 Decisions at the flip point left Q undecided
-------------------------------------------------

In the sizing loop's bisection, a split within 0.25 mV of the flip point left Q at 0.69 V of 1.62 V at the end of
the transient, and the evaluation failed. Inside the bisection such a decision is now taken as the flip point.

1.21 A reset in the middle of a write lost the word
---------------------------------------------------

On the short control-path bench with the first cut's ctrl, CAL rising 0.5 ns into a write of 1 over 0 turned the
precharge on 0.10 to 0.16 ns before the wordline fell, and at ss_cold and ss_hot the cell kept its 0. CAL now
reaches WLEN, PCH_B, SEL and SAEN only through a latch (sky130_fd_sc_hd__dlxtn_1) that is open while CLK is low, so a
write under way finishes and the precharge returns 3.4 to 4.0 ns after the wordline is down. SAEN takes the latched
CAL too, because SAE now ends a read's wordline: a direct CAL rising in a write would fire SAE and cut the write
short.

1.22 A late WE fired the sense amplifiers in a write
----------------------------------------------------

Once the timer's delay chain was gone, the first setup sweep needed 0.8 ns of WE setup at ss_cold: with 0.4 ns, SAE
reached 1.34 V in a write and the write failed. SAE now starts with TRIG, so SAEN must settle before the enable clock
branch rises, and a late WE left SAEN high for a moment after the edge, which pulsed SAE and also ended the write's
wordline. The six-stage chain had hidden this. The CE latch became a sky130_fd_sc_hd__dlxbn_1 with both outputs,
READ a NOR of CE_N and the latched WE, and SAEN an o21a of the latched CAL, READ and the enable clock, two gates
after the WE latch instead of four. WE setup at ss_cold is now 0.10 ns.

1.23 A read's wordline ended too long after SAE
-----------------------------------------------

The first version of the new timer reset the wordline with a NOR after SAE, eight stages from SAE to the wordline
falling: 0.59 ns at fs_cold against 0.64 ns before, so the cell still discharged its bitline long after the
decision. The reset is now taken from the SAE gate's output through a NAND, 0.22 ns at fs_cold.

1.24 The recalibration run left its guard at the other supply
-------------------------------------------------------------

The first recalibration run at tt moved the supply from 1.8 V to 1.62 V before the second calibration, and read
back every word with no error, but its calibration decisions at 1.62 V ended 62 ps after the step guard's window,
which was set for tt at 1.8 V, so the run failed its own guard check. A run that moves the supply now guards the
span of every corner's window.

1.25 Macro runs over their CPU budget
-------------------------------------

With the extracted slice in every column the macro runs took 21.9 to 26.0 CPU minutes each in the sign-off run
(target 20), and the whole run 156 CPU minutes (budget 150). Drawn fingers extract as separate transistors, 169 in
each slice, so the extracted columns hold more devices than the schematic's multi-finger ones. Counting the time
points of a whole run at tt showed where they go: 238 a calibration cycle, 68 a write and 76 a read. The step
guard's corners cost most of the calibration points: the runs with a corner every 20, 30 and 40 ps differed by
about four time points for each corner removed, the other cycles' points being the same. Each change of setting was run as a whole macro run at tt on the same netlist and
stimulus and compared with the run without it (CPU seconds from /usr/bin/time; several runs shared the machine):

.. list-table::
   :header-rows: 1

   * - Change
     - CPU
     - Figures at tt against the run without the change
     - Adopted
   * - device bypass
     - 1265 s
     - codes 16 and 32 Q toggles as before, errors 0, split 194.22 against 194.28 mV, access 1.4644 against
       1.4651 ns, power 1.2163 against 1.2164 mW. A 400 ns cut at sf_hot: 431 s against 524 s, same codes
     - yes
   * - bypass, 2 ns step ceiling in place of 1 ns
     - 1235 s
     - the same figures as bypass alone to the last printed digit
     - yes
   * - bypass, guard corner every 30 ps in place of 20 ps
     - 1142 s
     - the same codes, errors, split, access and power as bypass alone; guard tail 0.116 against 0.117 ns
     - yes
   * - bypass, guard corner every 40 ps
     - 1114 s
     - the same as 30 ps
     - not at first, to stay near the checked 20 ps; taken later (below)
   * - bypass, truncation-error tolerance 10 in place of 7
     - 1102 s
     - access 1.4902 ns (25 ps later), split 183.1 mV (11 mV less)
     - no
   * - bypass, vntol 10 uV and abstol 0.1 nA
     - (400 ns cut at sf_hot) 416 s against 431 s; a whole run at tt with the 2 ns ceiling too, 1208 s
     - the same codes at sf_hot; at tt the guard tail fell from 0.117 to 0.035 ns (the ceiling alone left it
       at 0.117) and the split moved by 0.2 mV
     - no
   * - bypass, the 16 Q-load flip-flops as 1.68 fF each (their D pin in the typical Liberty)
     - (400 ns cut at sf_hot) 435 s against 431 s
     - the same codes; no time saved, because bypass already skips the idle flip-flops
     - no
   * - ``.option klu``
     - (400 ns cut at sf_hot) no change
     - this ngspice build uses KLU already
     - kept as it was

The first three together were then run through ``signoff sim`` at tt and at ss_cold, two at once: about 19 CPU
minutes each. At tt every figure equalled the bypass run's (guard tail 0.116 ns); at ss_cold the codes (16), errors
(0), access (2.1908 ns) and smallest split (116.8 mV) equalled those of the sign-off run before the change (2.191 ns,
117 mV). The sign-off run's own times are in the README.

When the model's block simulations were added to every macro run (about 36 CPU s), a whole run at tt took 1222 CPU s
with the 30 ps guard, over the 20 minutes that a macro run may take. The 40 ps guard, which had given every figure of
the 20 ps run at tt in 1114 s against 1142 s, was then taken.

1.26 The model's trim ends did not settle in one deck with the path blocks
--------------------------------------------------------------------------

The first block deck held the two trim-end slices beside the control path and the columns. Its operating point
failed (dynamic and true gmin stepping both failed) and the run went on for over 11 CPU minutes before it was
stopped. The trim ends now run in a deck of their own, where the operating point converges at once.

1.27 Repeated decisions in the trim deck remembered the last one
----------------------------------------------------------------

The trim ends were first measured in one transient, with the input stepped once a decision and SAE clocked every
1.2 ns and then 2 ns. Every decision at code 0 and at code 31 came out the same way over the whole range (+20 to
+300 mV), because the latch's inner nodes had not recovered from the previous decision when SAE rose again (the
offset bench's noise deck found that the reset needs about 3.7 ns). The ends are now found by bisection with one
decision a transient, both ends in the same transients. Only the sign of the answer is taken, since near the end
of a search the latch resolves slowly (to a third of the supply by the sample at ss_cold).

1.28 A fast SAE edge made the model fast at the slow corner
-----------------------------------------------------------

With each column's SAE driven by a kit buffer (sky130_fd_sc_hd__buf_8) into the same load, the model's access was
within 3 % of the transistors' at tt but 9.4 % short at ss_cold (1.986 against 2.191 ns). SAE now comes from a
timer instance in each column block, so the edge into 15 slices' load is the macro's; the model's access at ss_cold
became 2.378 ns. The edge moves the trim too: at tt the trim ends of a drawn slice lay at +160 and -156 mV with
the buffer driving 10 fF, as in the slice_trim bench, and at +134 and -130 mV with it driving the 15 other slices'
load (200 fF), which the trim deck keeps. The held splits of the regeneration fit were raised from 4 and 16 mV to
10 and 30 mV, because the smaller one lay below the amplifier's own offset at fs_cold and decided the wrong way.

1.29 The output latch ignored an initial condition on Q
-------------------------------------------------------

An initial condition on Q alone did not set the output latch: the operating point kept the state the latch found,
Q started at the value to be read and never moved, and the Q measure failed at four corners. The latch is now set
through its own two nodes (xol_ql and xol_qbl in the extraction, xol.ql and xol.qbl in the schematic).

1.30 A planted fault stopped applying after a schematic was redrawn
-------------------------------------------------------------------

When the sense amplifier's generator was rewritten to draw the topology, the trim_complement patch no longer
applied to cells/sa.py, so that fault could not have been planted. The patch was made again against the new
generator and every patch under tests/faults was checked with git apply --check.

1.31 The latch-noise bench stopped on its own memory check
----------------------------------------------------------

The noise deck checks that the latch's inner state before SAE repeats between cycles with the same split. With the
limit at 0.1 mV, three of 20 samples at tt stopped at 0.101 to 0.103 mV, which would have failed the offset row.
That difference is under a fifth of the noise being measured (0.5 to 1.1 mV rms at tt), so the limit is 0.3 mV.
At ss_cold the reset did not clear the last decision within the 5 ns clock at all: every sample of make yield's
sa_offset run there stopped, at 0.8 to 2.2 mV. Where the check fails the deck is now run again with a 10 ns clock,
then 20 ns; two samples at ss_cold then gave 0.47 and 0.53 mV rms with the 10 ns clock. At tt the 5 ns clock
passes and the figures are unchanged.

1.32 A redrawn schematic changed every mismatch sample
------------------------------------------------------

The sense amplifier's and the timer's schematics were redrawn as topology with the same devices, nets and sizes,
and their netlists compared equal line by line once sorted. xschem writes instances in the order of the file,
though, and ngspice draws each device's mismatch in netlist order, so every fixed-seed sample became another draw.
The whole sign-off run on commit 03e4dc5 gave a worst trimmed offset of 3.30 mV against 2.36 mV, untrimmed offsets
up to 33.6 mV against 21.2 mV and sa_offset_crossing at 12.89 mV (8 of 20 samples above 4 mV) against 6.52 mV. The
generators now write the devices in the first cut's order (cells/schgen.py, device_order), and both netlists equal
the first cut's, order included. A check of a redrawn cell now compares the netlist unsorted.

1.33 The trimmed offset was signed off on the amplifier alone
--------------------------------------------------------------

sa_offset and sa_crossing simulated the amplifier leaf between 2 kohm sources, so the trimmed offset that was
signed off (2.36 mV worst of 20 at tt) was not the drawn column's. Both benches now simulate the amplifier inside
the drawn slice's extraction as it sits in a read: pair 0 selected, the precharge released, the split stepped onto
one floating bitline, and SAE fired by the timer into the load of 16 amplifiers. The search runs under calibration
conditions (precharge on, CAL high). Their first runs on the drawn slice of commit d034ccb, at tt with 20
fixed-seed samples, gave the figures below (extracted).

- sa_offset: trimmed offset 9.11 mV worst, 12 of 20 samples above 4 mV. The residual lay between -9.1 and +2.9 mV
  (mean -5.0 mV), so calibration ended about two thirds of a step away from the read's zero. The step was 6.1 to
  11.9 mV, the untrimmed offset up to 34.8 mV, and the input pair pulled both bitlines down by 513 mV in every read.
- sa_crossing: 83.0 mV worst, 18 of 20 samples above 4 mV. At 1.98 V and 85 C a read of sample 20 showed OUTP
  rising 113 mV further than OUTN while SAE rose, through the reset devices' unequal coupling to SAE in the drawing,
  which the calibration (precharge on) does not see in the same way.

The schematic slice, with the same bench, gave 3.40 mV worst at tt with the residual centred (-3.4 to +3.3 mV),
so the bias came from the drawing's unbalanced nodes. The slice is redrawn as a matched core (see 1.35).

1.34 The trim step of the slice does not follow the trim unit's length
----------------------------------------------------------------------

In the slice the trim step is about twice the amplifier's alone (7.5 mV at tt, 11.4 mV at ss_cold and 7.2 mV at
sf_hot on the schematic slice, nominal devices), because the input pair's kick lowers both bitlines by 0.4 to
0.6 V while SAE rises and the pair's transconductance falls with them, while the trim units keep their gate drive.
Half a step at ss_cold is above the 4 mV limit. Three changes were tried on the schematic slice with the sa_offset
bench (nominal devices, tt, ss_cold, fs_cold and sf_hot), each with every other size as built.

- A smaller input pair, 5 um and 4 um: the kick fell to 400 and 342 mV at tt, but the step rose to 10.0 and
  12.6 mV at tt and 14.6 and 17.8 mV at ss_cold, because the pair's transconductance fell faster than the kick.
- Longer trim units, 1.0 um and 1.3 um: the step at sf_hot fell to 1.2 mV and then reversed (-1.2 mV), because a
  conducting unit's channel charge opposes its current more at the hot corner (1.8).
- Units of 0.7 um and 0.8 um: the step at ss_cold and fs_cold came to 9.5 and 10.4 mV (0.7 um) and 7.9 and 8.6 mV
  (0.8 um), while at sf_hot it fell to 5.4 and 1.6 mV between codes 15 and 16.

None of them brings the step under 5 mV at every corner with the range held, so the sizes stay as built for the
redrawn slice, and the trimmed offset at ss_cold and fs_cold stays open (signoff/pending).

1.35 The slice redrawn as a matched core
----------------------------------------

The first drawing placed one or two devices a row in 73 rows (202 um tall) and routed every net on automatic
metal-2 tracks, which left XA and XB with 31 fF of wire each and the matched nodes up to 35 % apart. The slice is
now drawn by hand in layout/slice.tcl, 4.80 um by 73.75 um: the bitlines on metal 3 on the array's 2.4 um pitch, the
input pair as a two-dimensional common centroid with dummies at the row ends, the trim units mirrored beside it,
the tail under the pair, the latch mirrored inside a substrate ring, and the output latch beside the latch
outputs. The failures met while it was drawn, each fixed in the script:

- Gate pads in the trim-driver tiers broke the local-interconnect spacing beside drain columns, and a poly contact
  needs 0.235 um to P diffusion. The pads sit on source columns, and the channel between the N and P rows is
  0.65 um instead of 0.6 um.
- The first output-latch pull-downs had a source column that carried QBL or QL and was also tied to VSS, so LVS
  failed. The pull-downs were turned round so that their drains face outward.
- A metal-4 SAE spine over the pair ran above DL's metal-3 jog, so XA/XB differed by 44 % and DL/DLB by 10 % in
  coupling to SAE. SAE now runs along both slice edges and feeds the tail gate from both sides (0.8 % and 2.5 %).
- The crossing of the pair's lower drains sat 0.4 um above the tail's gate ends, and whichever node crossed on
  metal 2 saw about 2.9 % less SAE. The tail is drawn as four 0.75 um fingers whose gates end under the VSS
  strap (0.8 %).
- DL's strap ran beside the SEL_B row and DLB's beside the SEL row (33 % apart in select coupling). The straps swap
  levels at the slice's centre and the select pads sit at each pair's centre (1.05 % and 0.52 %).
- The VSS rail on one side and a data-line riser beside one bitline left each bitline pair 8 to 10 % apart. A VDD
  metal-3 strip between the pairs mirrors the rails and the risers land at the pair centres (1.4 % and 1.1 %).
- Raising the precharge by 0.07 um split its n-well from the mux's, and LVS found four PMOS bodies on a floating
  well. The wells were joined.

Two of the drawing's own rows are still missed (signoff/pending). Each bitline's coupling to SEL differs by 2.9 %
(0.0378 against 0.0389 fF), from the other pair's select gates, which a slice extracted alone sees on one side only,
and DL/DLB's coupling to SAE by 2.5 % at the one crossing of the pair in the gate channel. Stacking the two
crossings in one Z brought the SAE figure to 0.7 % but put DLB's metal 1 over the tail and made the tail coupling
9.5 %, so it was not kept. XA and XB carry 8.66 and 8.80 fF of wire against 8 fF: XA's metal-1 spine runs 18.6 um
from the trim array to the reset devices. Moving the tail's columns in the trim array to metal 2 took 0.3 fF off
XA's coupling to the tail without moving its total, and moving XA's own column to metal 2 raised it to 9.1 fF
through the via pads. These figures are from the slice configuration's run on the drawing (matching bench,
extracted).

1.36 The wordline waited for a slow precharge release
-----------------------------------------------------

The wordline and the precharge left the same clock edge by parallel paths, and a wordline was above 0.45 V while
PCH_B was below VDD - 0.45 V for 29 ps at tt, 85 ps at ss_cold, 56 ps at sf_hot and 22 ps at ff, 1.62 V, 85 C
(short control-path bench, previous ctrl, measured with the macro's overlap code), which the half-supply check had
not seen. The first fix put PCH_B on the NAND4 of WLEN and left the precharge driver as it was. CLK to WLEN then
rose from 0.290 to 0.567 ns at tt, because PCH_B reached half supply only 0.35 ns after CLK. The precharge is now
released two stages from the CLK pin (an o21ai_4 of CLK, WLR and NCAL into a clkinv_16), WLEN is a NAND3 of PCH_B,
NWLOFF and CKA AND CE_L into an inv_6, and TRIG an a22o of PCH_B and the same AND, or CAL and CKA. CLK to WLEN is
0.388 ns at tt on the same bench, and no overlap remains at tt, ss_cold, sf_hot or ff, 1.62 V, 85 C. TRIG now leads
WLEN by less than before, so in the macro (extracted slice) WLEN to SAE grew from 0.308 to 0.361 ns at tt and from
0.454 to 0.514 ns at ss_cold, the smallest split at SAE from 194 to 257 mV and from 117 to 219 mV, and access from
1.464 to 1.627 ns and from 2.191 to 2.469 ns. The overlap check now uses the device thresholds and the run prints
the release margin.

1.37 The demo printed no figures
--------------------------------

The first make demo with its own folder looked for the bench's figures in run.log, but signoff keeps a command
bench's output in command.log. The target now reads command.log.

1.38 The split at SAE is below budget on the cell's distribution
----------------------------------------------------------------

With the column read through ctrl's own enable gates and the timer, the weakest of 8 reads over 20 mismatch samples
left a mean less three sigma of 11.3 mV at ss_cold and 5.0 mV at fs_cold against 25 mV, with about 134 mV for
nominal cells at both corners (bitcell bench on the first drawing, before the wordline waited for the precharge).
One sigma of the cell's read current is about 30 % of the split at the slow-NMOS corners at -40 C. The timer had
been set on the matched cell. No fix has been made yet: a longer sense delay, or a cell with less spread, is
needed, and the row stays open.

1.39 Step ceilings and tolerances moved the split at SAE
--------------------------------------------------------

The split is read where the data lines fall by about 2 mV/ps, so a few picoseconds on SAE move it by millivolts.
Short steps forced only around each wordline pulse, with 250 ps steps elsewhere, put the nominal split 17 mV high
at fs_cold, and with a 40 ps ceiling the default reltol left it 7 mV above a 15 ps ceiling. The bitcell bench keeps
a 40 ps ceiling over the whole run with reltol 1e-4 (within 1.8 mV of the 15 ps ceiling), and bypass with KLU
brings the CPU back down.

1.40 The logic bench was blind to the vote
------------------------------------------

A vote replaced by the last decision passed the logic bench with 0 failures, because wrong decisions were injected
only at the first two vote positions. The bench now injects one wrong decision per trial bit at every vote position
in turn, and the last_decision fault gives 37 failures. The Icarus search test in tests/ had the same gap and now
injects one at each of votes 0, 1 and 2.

1.41 The other write drivers' stand-in slowed the write
-------------------------------------------------------

The first stand-in for the other 15 write drivers on WREN (30 devices with both terminals low) made writes 19 %
slower than the real drivers in the bitcell bench. It now has one conducting and one off stack per driver, 5 %
slower than the real drivers.

1.42 The model's regeneration fit turned negative after the SAE driver grew
---------------------------------------------------------------------------

With the stronger SAE driver and the wordline waiting for the precharge, the model's column block fired its first
read 0.15 ns ahead of the timer's own wait, only 14 ps after the split began, so that read saw 5.7 mV. Its decision
(0.261 ns) came sooner than that of the held 8 mV split (0.297 ns), because its bitline kept falling during
regeneration, and the fit of t0 + tau ln(VDD / dV) gave tau = -7 ps, which stopped the macro run at tt. The block's
two reads now fire 0.03 ns before and 0.07 ns after the timer's wait, so the read in the fit has a large split (136 mV
at tt), and tau came to 14 ps at tt and 10 ps at ss_cold (model bench). The fit still has no input below 10 mV.

2. Measurement methods
======================

2.1 Offset, trim search and latch noise
---------------------------------------

The sa_offset bench simulates the amplifier inside the drawn slice's extraction and holds one mismatch sample in one
ngspice process for the whole run. The process is driven through a pipe, with alterparam and reset between
transients, so every decision sees the same mismatch draw. Pair 0 is selected, and each bitline carries the pass
gates of its eight cells (two kit devices of four cells' width, one on a stored 0 and one on a stored 1) and 2 fF of
wire. The timer fires SAE at about 1.1 ns into the load of 16 amplifiers: the other 15 as their tail and reset
gates at 15 times the width, 15 times the slice's own extracted SAE wiring and 12 fF along the row. Each decision is
a 3 ns transient and Q is read at its end.

In calibration the precharge stays on and CAL is high, so the half-step finger is on, and the search sets the code
with one decision per trial bit. The transient is noiseless, so three votes would repeat the same decision. To
read, CAL is low, the precharge lets go of the bitlines at 0.3 ns and a step through 2 fF lowers one line of the
pair at 0.6 ns. The split is read off the bitlines as SAE passes 10 % of the supply, less the split that the
precharge's release leaves by itself (about 1 mV, from the drawing), which therefore stays part of the offset. The
first step sets the step's coupling ratio, so later steps land close to the split asked for. The offset at a code is
the split at which Q flips, found by bisection to 0.1 mV; where Q is still undecided at the end of a transient the
split lies on the flip point and the bisection ends there. It is taken at the final code (trimmed_mv and the signed
residual_mv), and to 0.5 mV at the next code (step_mv) and at mid-scale (untrimmed_mv and mid_code_mv). The bench also
prints the kick, the fall of a bitline after SAE rises, and from a read 25 mV beyond the offset the SAE edge (10 to
90 %) and the time from SAE at 50 % to the latch outputs half a supply apart.

ngspice has no periodic noise analysis, so noise_uv is an estimate from .noise. The amplifier is held in its
integration state: both bitlines of pair 0 are tied to bench sources through 100 ohm, the precharge is off, and SAE
is driven from a bench source instead of the timer, at the level (found by a coarse and then a fine DC sweep) where
the internal nodes sit at 0.9 VDD, with the trimmed code and split applied. The input-referred density from BL0 to
XA - XB is integrated from 1 MHz up to 1/(4 tau), the noise bandwidth of one pole at the regeneration time constant
tau. tau is taken from a transient as the time for OUTP - OUTN to grow from 20 mV to 200 mV, divided by ln 10. At
this bias the reset devices still conduct and the tail carries less than its integration current, so the estimate
errs high. The bench's source resistors are noiseless because they stand for the bench, not the block. The second
estimate, from decisions under seeded transient noise (2.3), needs each device's own noise source and so runs on the
amplifier leaf in the bench sa_noise, outside the sign-off run.

2.2 Macro run
-------------

The macro bench is one transient per corner of the whole macro, with the extracted slice in every column. Its
plan is built from the corner: reset, 17 calibration cycles, then the checkerboard, its inverse and the walking one
(16 writes and 16 reads each), and at tt alone a window of eight write-read pairs for the supply power. Every input
changes at the setup or the hold limit, alternately. The bench writes its deck, sources and plan into its run
folder and reports its phase and the simulated time while ngspice runs, on standard error and in progress.log.

Each pattern's error count holds every word not read back equal, every read in which some column's OUTP or OUTN
did not fall, every read with less than 25 mV between the data lines at SAE, every Q toggle in a write cycle and
every cycle with a wordline up while the precharge is on. Access is taken over the reads whose word is the inverse
of the previous read's, so every Q bit moves; all 32 bit edges must be found, and each Q must have settled 0.2 ns
before the next edge. Supply power is the mean of VDD's current over the window, times VDD.

The transient steps up to 2 ns with device bypass on, except in the step guard: in every calibration cycle a dummy
source places a corner every 30 ps over a window after the rising edge, set per corner. The run measures, in every
calibration cycle, the margin from the window's start to SAE and from the last column's decision to the window's
end, prints the smallest of each (guard_lead_ns, guard_tail_ns), and fails when either is negative.

2.3 Latch noise from decisions under seeded noise
-------------------------------------------------

The sa_noise bench (python3 -m ratcol.latchnoise, on the amplifier leaf between its 2 kohm sources, outside the
sign-off run) prints a second noise figure, noise_tran_uv, after its own trim search. It is the sigma of a Gaussian
S-curve fitted to the decisions of the amplifier under seeded transient noise, with the input held around its trip
point, and it is measured at the latch's real bias rather than at a held DC point. It ran inside sa_offset until that
bench moved onto the drawn slice, whose extraction numbers its devices anew, so the sources can no longer be placed by
device name there.

The sources are sized from one noiseless decision at the trimmed code and offset, in the offset deck. For each input
device, conducting trim group, latch NMOS and latch PMOS the bench takes gm, averaged from the device's turn-on (10 %
of its peak gm) to the moment the output split reaches 20 mV, and sets the thermal density 4kT gamma gm with gamma = 1.
The input pair gets a gate-voltage source of density 4kT gamma / gm in series with each data line; the others get a
drain-to-source current source of density 4kT gamma gm, injected only from their turn-on onward. A device that is
off makes no channel noise; a fixed current into a floating latch output would walk at random and read as noise.

Each source is a piecewise-linear list of Gaussian samples, one every 20 ps, drawn by numpy from the sample's seed,
so a run repeats. Held samples every 20 ps make a flat density up to 25 GHz (first null 50 GHz); the decision
integrates over about 0.15 to 0.3 ns at tt and regenerates with a pole at 1/(2 pi tau), about 6 GHz with tau = 25 ps,
so both lie well inside the band. The samples run for 1.5 times the time to the 20 mV split after each SAE edge and
are zero elsewhere, so the simulator takes long steps through the reset. All sources share one time grid.

The noise deck is the offset deck with the same instances in the same order, so it holds the same mismatch draw,
with SAE clocked every 5 ns (1 ns high; 10 or 20 ns where the reset is slower, note 1.31) and the split stepped
between cycles. The reset needs about 3.7 ns at tt to clear the last decision from the latch sides; the bench
checks, among the cycles that share a split, that XA - XB and OUTP - OUTN before SAE agree within 0.3 mV. A probe transient of 18 decisions (six levels from -1.5 to +1.5 mV about
the bisection's trip point) sets the centre and width, and a second transient of 25 decisions at the centre
and +-0.75 and +-1.5 widths follows (five repeats of each level; seven at first, cut to keep the sign-off run
within its CPU budget once the model's benches were added). The S-curve is fitted by maximum likelihood to all 43
decisions. All ones, all
zeros, a clean step between two levels and a fraction of ones that falls beyond three standard errors each fail
the run. The function (ratcol.latchnoise.transient_noise) takes a header, a netlist and a folder, so the macro and
model benches can run it at their corner.

The first run, ``signoff sim signoff/ratcol.toml sa_offset --corner tt --samples 2``, printed:

.. list-table::
   :header-rows: 1

   * - Sample
     - code
     - trimmed_mv
     - noise_uv
     - noise_tran_uv
     - fit error (uV)
     - S-curve centre (mV)
   * - 1
     - 11
     - 1.113
     - 3958
     - 1789
     - 556
     - -1.55
   * - 2
     - 13
     - 0.6445
     - 3681
     - 590
     - 197
     - -0.78

The transient estimate is two to six times below the .noise estimate. Development runs on sample 1 with an earlier
sizing (every device's gm averaged over the whole window, 64 decisions each) gave 0.81 mV with all sources, 0.11 mV
with the input pair's gate sources alone and 1.36 mV with every source doubled, so the trim and latch drain sources
carry most of the spread. Sample 1's probe was wide (centre -3.6 mV, width
5.6 mV), and its sigma has a standard error of 31 %; 18 probe decisions are too few to place the second transient
well on every sample. The bench took 78.6 CPU s for the two samples against 58.3 s before the change, 35 % more.
The S-curve centre lies 0.1 to 0.45 mV below the bisection's offset, because the clocked latch starts each decision
from a reset that has not fully settled the tail node.

# ratcol

ratcol is a 16-word by 16-bit single-port SRAM macro for SKY130 at 1.8 V (1.62 V to 1.98 V, -40 C to 85 C). It is
the line buffer of a column-parallel image-sensor readout. Every data bit has its own strong-arm latch sense
amplifier, whose offset is trimmed after reset by a successive-approximation search over 5-bit switched fingers,
so the sense-enable timer can fire on a small bitline split and the read access stays short at the slow corner.

Every block is in transistors. One data bit's column slice (precharge, column mux, write driver, trimmed sense
amplifier and output latch) is drawn by hand in Magic as a matched core, 4.80 um by 73.75 um, DRC and LVS clean, and
its capacitance extraction takes the schematic's place in every bench of the macro and in the sense amplifier's
offset benches. The rest of the periphery and the array are schematics with estimated
wire loads. The datasheet, doc/datasheet.rst, describes the macro for its users.

## Block diagram

```
            CLK RST_N CE WE A[3:0] D[15:0]
                 |
        +--------v---------+        +-------------------+
        | ctrl             |  LCLK  | calibration logic |  T[b][4:0], CAL, CAL_DONE
        | input latches,   |------->| (ratcol_cal.sv,   |--------------------------+
        | enables, predec. |<-------| d_cosim, Icarus)  |<-- Q[15:0] (decisions)   |
        +--+----------+----+  CAL   +-------------------+                          |
           | WLEN     | TRIG, SAEN                                                 |
     +-----v----+  +--v----+  SAE   +--------------------------------------------+ |
     | rowdec   |  | timer |------->| 16 columns                                 |<+
     | 8 wldrv  |  +---+---+        |  2 x 8 bitcells per bitline pair, x2 pairs |
     +-----+----+      | WLOFF      |  slice: precharge x2, colmux, wrdrv,       |
           | WL[7:0]   +--> ctrl    |         sa (trimmed), outlatch             |
           +----------------------->|                                            |--> Q[15:0]
                                    +--------------------------------------------+
```

## Results

Every figure below comes from one run, the whole `.ci/run` on a clean clone of commit d370b61 (signoff 1.6c, ngspice
45), called "the CI run" below. "Extracted" means the drawn column slice's capacitance extraction, in all 16
columns of the macro or alone in a slice bench, with every other block as a schematic; "schematic" means no drawn
block takes part; "model" means the real-number model with parameters from block simulations at the same corner.
Rows marked "project" are the project's own rows in signoff/ratcol.toml and signoff/slice.toml; the rest are the
specification's. The datasheet gives the same figures with their minimum, typical and maximum over the corners.

| Row | Limit | Figure (worst case) | Where | Status |
|---|---|---|---|---|
| access (clock edge to valid Q) | at most 4.0 ns | 1.916 ns (ss_cold), 1.921 ns (ss_hot); 32 bit edges found in each | ss_cold, ss_hot | met, extracted |
| access_stretch | at most 3.0 ns | 1.921 ns | ss_cold, ss_hot | met, extracted |
| function_typical (checkerboard at 100 MHz) | 0 errors | 0 | tt | met, extracted |
| readback_checkerboard, readback_inverse, readback_walking | 0 errors | 0 in every pattern at every corner, overlaps at device thresholds included | 5 corners | met, extracted |
| calibration_transistors | at most 48 cycles | 17 cycles | tt | met, extracted |
| power (100 MHz, alternating reads and writes) | at most 1.6 mW | 1.058 mW | tt | met, extracted |
| bitcell_read_disturb | no flip | 0 in 100 mismatch samples (20 a corner); largest read bump 220 mV (sf_hot) | 5 corners | met, extracted |
| bitcell_write | no failed write | 0 in 100 mismatch samples; slowest write 0.94 ns from the wordline (ss_cold) | 5 corners | met, extracted |
| bitcell_write_nominal (project) | no failed write | 0 at every corner, nominal devices | 5 corners | met, extracted |
| bitcell_split (project) | mean less 3 sigma at least 25 mV | 73.6 mV (ss_cold: mean 132.1, sigma 19.5), 83.3 mV (fs_cold: mean 140.8, sigma 19.2) | ss_cold, fs_cold, 20 samples | met, extracted |
| sa_offset_trimmed | at most 4 mV | 6.09 mV worst of 20 mismatch samples, 4 above 4 mV (codes 12 to 20, residual -2.77 to +6.09 mV, trim step in a read 4.5 to 8.6 mV) | tt | not met, extracted, in signoff/pending |
| sa_offset_trimmed_cold (project) | at most 4 mV | 5.24 mV (ss_cold) and 5.01 mV (fs_cold), worst of 10 samples a corner, 3 of 20 above 4 mV; step 5.5 to 10.2 mV | ss_cold, fs_cold, 10 samples each | not met, extracted, in signoff/pending |
| sa_offset_trimmed_stretch | at most 2 mV | 6.09 mV | tt | missed (stretch, gates nothing) |
| sa_offset_untrimmed | printed | 29.6 mV, worst of 20 samples | tt | printed, extracted |
| sa_noise | printed | 2.1 to 4.3 mV rms over 20 samples: an estimate from .noise, which errs high (design notes, 2.1); the transient estimate runs on the amplifier leaf in make noise | tt | printed, extracted |
| sa_trim_range | at least 40 mV | 61.8 mV (sf_hot); 65.3 to 86.8 mV at the other corners | 5 corners | met, schematic (amplifier leaf) |
| slice_trim_range (slice configuration) | at least 40 mV | 108.6 mV (ss_hot); 118.5 to 149.9 mV at the other corners | 5 corners | met, extracted |
| slice drc, lvs | clean, match | no marker in the kit's KLayout deck or Magic's rules; 88 devices and 20 ports match | | met |
| slice_height (slice, project) | at most 80 um | 73.75 um on a width of 4.80 um | | met |
| slice_matching (slice, project) | at most 2 % | 2.90 % (each bitline's coupling to SEL); table in the datasheet | | not met, extracted, in signoff/pending |
| slice_xa_wire, slice_xb_wire (slice, project) | at most 8 fF | 8.66 fF and 8.80 fF | | not met, extracted, in signoff/pending |
| sa_offset_crossing (project) | at most 4 mV | 16.77 mV, 9 of 20 samples above; on the first drawing 83.0 mV; attempts in the design notes (1.8, 1.34) | tt process, 1.62 V/-40 C and 1.98 V/85 C | not met, extracted, in signoff/pending |
| calibration_logic | at most 48 cycles | 17 cycles, logic bench on the model with the trim-search RTL | tt (zero-delay) | met |
| logic_bench | no failed check | 0 failures, with a wrong decision injected at every vote position | tt (zero-delay) | met |
| logic_reset | no unknown output after reset | 0 unknown outputs | tt (zero-delay) | met |
| model_agreement | within 15 % | 5.03 % (tt); 0.22 to 4.29 % at the other corners | 5 corners | met, model against extracted |
| model_split (project) | at least 25 mV | 108.6 mV (ss_hot); 136.4 to 221.9 mV at the other corners | 5 corners | met, model |
| model_trim_range (project) | at least 40 mV | 90.7 mV (ss_hot, sf_hot); 99.8 to 121.0 mV at the other corners | 5 corners | met, model from the drawn slice's trim ends |
| flow_route_violations | 0 | 0 | flow's own corners | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.238 ns, 0.781 ns (ss_100C_1v60) | | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.669 ns, 0.245 ns (ff_n40C_1v95) | | met |
| flow_derate | at least 5 % | 5.00 %, read back from the timing run | | met |

The six planted faults were caught in the CI run: trim_complement by sa_trim_range, write_data_swap by
bitcell_write_nominal, drawn_trim_slip by model_trim_range (the model's trim range 0 mV at tt in a run by hand on a
patched copy), majority_vote and last_decision by logic_bench, and input_contact by the slice's LVS.

Beside the rows, the macro run printed, at every corner: no wordline and precharge overlap at device thresholds (the
wordline waits for the precharge's release, with 0.20 to 0.43 ns to spare), no Q toggle in a write cycle, no read
with less than 25 mV at sense enable and no read in which an amplifier did not fire. The table below gives the read
path from the same run (extracted), each stage the worst over the timed reads, and beside it the first drawing's
access from the CI run on commit 1a9fca4.

| Corner | Smallest split at SAE | CLK to WLEN | WLEN to SAE | SAE edge (10 to 90 %) | SAE to decision | Decision to Q | Access | First drawing's access | Model's access |
|---|---|---|---|---|---|---|---|---|---|
| tt | 220 mV | 0.400 ns | 0.296 ns | 0.188 ns | 0.255 ns | 0.331 ns | 1.247 ns | 1.464 ns | 1.310 ns (5.0 %) |
| ss_cold | 103 mV | 0.648 ns | 0.442 ns | 0.273 ns | 0.352 ns | 0.563 ns | 1.916 ns | 2.191 ns | 1.964 ns (2.5 %) |
| ss_hot | 132 mV | 0.652 ns | 0.449 ns | 0.267 ns | 0.397 ns | 0.514 ns | 1.921 ns | 2.170 ns | 1.925 ns (0.2 %) |
| fs_cold | 152 mV | 0.494 ns | 0.384 ns | 0.205 ns | 0.328 ns | 0.398 ns | 1.528 ns | 1.780 ns | 1.561 ns (2.2 %) |
| sf_hot | 323 mV | 0.339 ns | 0.295 ns | 0.187 ns | 0.213 ns | 0.300 ns | 1.096 ns | 1.301 ns | 1.143 ns (4.3 %) |

The redrawn slice and the stronger SAE driver shortened the access at ss_cold from 2.19 to 1.92 ns, although the
wordline now waits for the precharge's release, which alone had added 0.28 ns on the first drawing (design notes,
1.36). The supply power at tt fell from 1.216 to 1.058 mW. The read path's own
targets at ss_cold (an SAE edge of 0.15 ns, 0.25 ns to the decision, 0.35 ns to Q and 1.6 ns of access) are not
reached yet (signoff/pending). The macro's amplifiers are matched in these runs, so every column ends at code 16
(design review, R15, for a run with mismatch).

## Use

The main job runs the whole macro at the typical corner: reset, one calibration, the checkerboard, its inverse and
the walking one written and read back at 100 MHz, then alternating reads and writes for the supply power. It runs in
the foreground and prints its phase and the simulated time while it runs, then every figure (errors 0 in every
pattern is the main function; about 20 minutes of one CPU and 4.5 GB):

```
make demo
```

Before its transient the run times the calibration cycle's sense enable at the same corner, which places the step
guard, and simulates the model's blocks, fits the real-number model's parameters and runs the model on the same
stimulus, so it also prints model_access_ns and model_error_pct. It writes to build/demo, apart from the sign-off
run's folders, and Ctrl-C ends it with its simulator.

The tests of the measurement code, the stimuli, the sizing loop and the calibration logic run with:

```
make test
```

Both first install the project's Python packages (pyproject.toml) into a virtual environment of the clone,
build/venv, which needs the system's python3 with its venv module and access to the package index. Every make
target that runs a bench puts build/venv/bin first in PATH, so signoff's command benches (`python3 -m ratcol...`) run
this clone's code. `.ci/run` builds everything from source, runs `make test`, then `signoff run` on every
configuration in signoff/ and prints signoff/pending. `make layout` draws the column slice with Magic
(layout/slice.tcl) into build/layout; `$PYTHON_EXE doc/img/slice_png.py` renews its picture, doc/img/slice.png.

The runs below are make targets outside the sign-off run. Their results are recorded in the design review or in the
generated record named.

| Target | What it runs | Record |
|---|---|---|
| make calce, late, flop | the macro with CE and WE busy in calibration, with inputs late, with flip-flop timing | design review |
| make recal | the macro with RST_N asserted in a write, the supply moved, a second calibration and a read-back | design review |
| make mismatch | the macro with one mismatch draw at tt, calibrated with and without the step guard | design review |
| make crossings | each block's shortest bench at ss, 1.62 V, -40 C and at ff, 1.62 V, 85 C | design review |
| make drift | 20 samples of the amplifier in the drawn slice trimmed at 1.8 V and 27 C, read across supply and temperature | doc/drift_record.txt (last made on the amplifier alone) |
| make noise | latch noise of the amplifier leaf from decisions under seeded noise, 20 samples at tt | its run folder, build/noise |
| make setuphold | setup and hold of A, D, WE and CE at every corner on the short control-path bench | doc/setuphold.txt |
| make size | the sense amplifier's Gaussian-process sizing loop, about 45 CPU minutes | doc/sizing_record.txt |
| make yield | 500 model samples of 16 columns at each corner, calibrated by the trim-search RTL, with offsets, steps and noise from sa_offset | doc/yield_record.txt (last made on the amplifier alone) |
| make flow | the calibration logic behind its clock gate through the stock OpenROAD flow on sky130hd (also the flow bench of the sign-off run) | the flow bench's figures |
| make schematic-png | PNG views of the sense amplifier's and the timer's schematics | doc/img |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, Magic, KLayout, the SKY130 kit under
$PDK_ROOT, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Yosys and OpenSTA for the calibration logic's flow, Python 3.10 or newer with the packages in pyproject.toml, and `signoff`, the project's sign-off tool. Only a run of
`signoff run` whose last line is SIGNOFF PASS is signed off. Items not met yet are listed in signoff/pending, and
while one stands the verdict is SIGNOFF OPEN.

## Simulation cost

Every simulation is single-threaded (the flow runs on two threads). In the CI run signoff had four CPUs (the free
memory held four simulations at 5 GB a simulation), so the times below, the wall time of each run from its first
deck to its last file, are close to its CPU time.

| Bench | Runs | Time a run | Sum |
|---|---|---|---|
| macro (calibration timing, model blocks, then the extracted macro) | 5 corners | 17.6 to 22.3 min | 98.7 min |
| bitcell (through ctrl's gates and the timer) | 20 samples at each of 5 corners, and 5 nominal | 0.33 min at most | 21.9 min |
| sa_offset (drawn slice) | 20 samples at tt, 10 each at ss_cold and fs_cold | 0.73 min at most | 22.7 min |
| sa_crossing (drawn slice) | 20 samples | 0.81 min at most | 14.3 min |
| model | 5 corners | 0.54 min at most | 2.4 min |
| sa_trim | 5 corners | 0.28 min at most | 1.3 min |
| flow | 1 | 3.4 min | 3.4 min |
| planted faults (ratcol) | 5, each its row at every corner it holds | | 162 s of wall time |
| slice (DRC, LVS, extraction, slice_trim, matching, fault) | 1 | | about 1.5 min of wall time |

.ci/run took 61.0 minutes of wall time on this 8-core machine
and 175.1 CPU minutes (its user and system time, build and 384 tests included), against the architecture's budget of
170 CPU minutes and a target of 50 minutes of wall time: both are missed (signoff/pending). Its peak was 4.35 GB in
one process.

On a 2-core machine with 24 GB two simulations run at once: the 175.1 CPU minutes over two CPUs give about 88
minutes, and .ci/run should take about 92 minutes there (limit 120). This was estimated from the figures above, not
run on such a machine.

Two later whole runs of .ci/run on clean clones of commits 1a38062 and 2e311ca, which change only the datasheet,
gave the same figures but took 78.5 and 74.8 minutes of wall time and 293.3 and 278.6 CPU minutes on the same 8-core
machine. A run of the sa_trim bench alone at tt, made between them, took 0.49 minutes of one CPU, against 0.28 at
most in the run on d370b61, so the machine ran about 1.7 times slower; the cause was not looked into. At 278.6 CPU
minutes a 2-core machine would need about 140 minutes for .ci/run, over the limit of 120 (estimated, not run).

## Documents

- doc/datasheet.rst: the macro's datasheet, with its pins, timing, characteristics over the corners, calibration and
  recalibration rule, model agreement, logic flow, layout and main curves.
- doc/design_review.rst: the review findings, their fixes and the benches that cover them, with the results of the
  runs outside the sign-off run.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix, and the measurement methods.
- doc/sizing_record.txt, doc/drift_record.txt, doc/setuphold.txt, doc/yield_record.txt: generated records of make
  size, make drift, make setuphold and make yield.
- doc/model.rst: the real-number model, its parameters from block simulations, its vector runner, and the logic
  bench and reset test.
- doc/img: the drawn column slice (slice_png.py), the sense amplifier's and the timer's schematics
  (schematics_png.py) and the datasheet's plots (plots.py), each beside the script that generates it.

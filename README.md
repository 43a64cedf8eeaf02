# ratcol

ratcol is a 16-word by 16-bit single-port SRAM macro for SKY130 at 1.8 V (1.62 V to 1.98 V, -40 C to 85 C). It is
the line buffer of a column-parallel image-sensor readout. Every data bit has its own strong-arm latch sense
amplifier, whose offset is trimmed after reset by a successive-approximation search over 5-bit switched fingers,
so the sense-enable timer can fire on a small bitline split and the read access stays short at the slow corner.

This is the first cut: every block is in transistors with hand-chosen sizes, nothing is drawn yet, and every figure
below comes from schematic simulation.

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

RESULTS_TABLE

## Use

The main job writes a physical checkerboard into the macro at 100 MHz, reads it back at the typical corner and
prints its figures (errors = 0 is the main function; about ten minutes of one CPU):

```
make demo
```

The tests of the measurement code, the stimuli and the calibration logic run with:

```
make test
```

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on every configuration in signoff/ and
prints signoff/pending. Runs outside the sign-off run, whose results are recorded in the design review: `make
calce`, `make late`, `make flop`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, the SKY130 kit under $PDK_ROOT, Python
3.10 or newer with the packages in pyproject.toml, and `signoff`, the project's sign-off tool. Only a run of
`signoff run` whose last line is SIGNOFF PASS is signed off. Items not met yet are listed in signoff/pending, and
while one stands the verdict is SIGNOFF OPEN.

## Simulation cost

CPU_SECTION

## Documents

- doc/design_review.rst: the review findings of the plan, their fixes and the benches that cover them, with the
  results of the runs outside the sign-off run.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.

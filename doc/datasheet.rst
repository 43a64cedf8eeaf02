=================================================
ratcol 16 x 16 SRAM macro with trimmed sensing
=================================================

1. Description
==============

ratcol is a 16-word by 16-bit single-port synchronous SRAM macro for SKY130 at 1.8 V. It serves as the line buffer
of a column-parallel image-sensor readout. The array holds 8 rows of 32 six-transistor cells behind a 2:1 column
mux. Every data bit has its own strong-arm latch sense amplifier, trimmed by 5-bit binary-weighted fingers beside
each input device. After reset a successive-approximation search sets each amplifier's trim code while both
bitlines sit at the precharge level, so the sense-enable timer fires on a bitline split of a few hundred millivolts
or less and the read access stays short at the slow corner.

- Read access 1.921 ns worst case (ss, 1.62 V, 85 C), against a limit of 4.0 ns.
- Offset after trim 6.09 mV worst of 20 mismatch samples at tt, which misses the limit of 4 mV (section 6).
- Calibration in 17 clock cycles after reset, with three votes per trim bit.
- 1.058 mW at 100 MHz with alternating reads and writes (tt, 1.8 V, 27 C).

Every figure in this datasheet names its source: "extracted" is the macro in transistors with the drawn column
slice's capacitance extraction in all 16 columns and every other block as a schematic, "schematic" is a bench with
no drawn block, and "model" is the real-number SystemVerilog model with parameters from block simulations at the
same corner. The four figures of the list above are extracted. Unless stated otherwise a figure comes from the whole
sign-off run of section 10.

2. Pins
=======

The table below gives the macro's pins.

============  =========  ===============================================================================
Pin           Direction  Function
============  =========  ===============================================================================
CLK           in         clock, 100 MHz, 50 % duty; inputs are taken on the rising edge
RST_N         in         asynchronous reset, active low; calibration starts when it rises
CE            in         chip enable, active high; ignored until CAL_DONE
WE            in         write enable (1 writes, 0 reads); ignored until CAL_DONE
A[3:0]        in         word address; A[3:1] selects the row and A[0] the mux input
D[15:0]       in         write data
Q[15:0]       out        read data, undefined until the first read after CAL_DONE
CAL_DONE      out        high once every trim code is set
VDD, VSS      supply     1.62 V to 1.98 V
============  =========  ===============================================================================

3. Operating conditions
=======================

The macro is specified over the conditions below. The five corners of the sign-off run span them.

=========================  ==================  =====================================================
Parameter                  Range               Note
=========================  ==================  =====================================================
Supply VDD                 1.62 V to 1.98 V    1.8 V typical
Temperature                -40 C to 85 C       27 C typical
Clock frequency            up to 100 MHz       50 % duty, 0.1 ns edges (10 to 90 %) into 50 ohm
Input edges                0.1 ns              each input through 200 ohm
Q load                     one flip-flop       sky130_fd_sc_hd__dfxtp_1 input and 10 fF of wire
=========================  ==================  =====================================================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), fs_cold (slow NMOS and fast
PMOS, 1.62 V, -40 C) and sf_hot (fast NMOS and slow PMOS, 1.98 V, 85 C).

4. Function
===========

4.1 Read and write
------------------

A, D, WE and CE are held by latches that are transparent while CLK is low and close on the rising edge. With CE
high the selected wordline rises after the edge. A write (WE = 1) stores D in word A and leaves Q unchanged. A read
(WE = 0) fires the sense amplifiers on a self-timed delay after the wordline, and the output latches drive Q,
which holds until the next read. The wordline pulse ends soon after sense enable in a read and after a fixed delay
in a write, and the precharge returns after the falling edge once the wordline is down.

4.2 Calibration
---------------

Calibration runs once each time RST_N rises. The calibration logic holds CAL high: the precharge stays on, the
wordlines and write drivers are blocked, and the timer fires every sense amplifier once a cycle whatever CE and WE
are. For each trim bit from the most significant down, the logic sets the trial bit, takes three decisions from Q
and keeps the bit by majority. Decisions are sampled and trim bits changed on the falling edge. One more trim unit,
switched in by CAL, adds half a step during the search so that the residual offset is rounded rather than
truncated. CAL_DONE rises 17 rising edges after reset release (logic bench and every macro run), and after it the
logic's clock is gated off.

4.3 Recalibration
-----------------

The trim step moves with supply and temperature, temperature more than supply, while most of the offset it cancels
does not, so a code found at one supply and temperature leaves more offset at another. On the amplifier alone between
resistive sources, every one of 20 mismatch samples kept its offset within 4 mV at any supply from -15 C to 65 C
after a calibration at 1.8 V and 27 C (make drift, schematic, the drift record), which set the rule to recalibrate by
pulsing RST_N once the temperature has moved by more than 38 C. In the drawn slice the offset after trim already
misses 4 mV in a few samples where the trim was set (section 6), and a code set at one corner of the range and read
at the opposite one (1.62 V and -40 C against 1.98 V and 85 C) left up to 16.8 mV (sa_crossing, extracted, 20
samples at the tt process), so a calibration does not carry across the whole range. make drift has not been run on
the drawn slice, so the 38 C rule rests on the amplifier alone.

A reset asserted during a write lets that write finish, and the array keeps its contents through the
recalibration (make recal, extracted, at tt).

5. Timing
=========

5.1 Timing diagram
------------------

The diagram below shows a write followed by a read. Inputs must be stable from t_SU before a rising edge to t_H
after it.

::

                  _________           _________           _________
    CLK      ____|         |_________|         |_________|         |____
                 :                   :                   :
    A, D,    ==X=:=X=================X=:=X===============X=============
    WE, CE     |<->|                 |<->|
               t_SU t_H              t_SU t_H
                 :   write word A    :   read word A'
                 :                   :
    Q        ====================================X======================
                                     :<-- t_ACC -->:

5.2 Timing characteristics
--------------------------

The table below gives the timing limits. The setup and hold limits hold at every corner with margin, as the
measured figures beside them show.

=====================  =====  ========  ================================================================
Parameter              Limit  Unit      Measured worst case and source
=====================  =====  ========  ================================================================
t_ACC, CLK to Q        4.0    ns max    1.921 ns (ss_hot), macro, extracted; stretch 3.0 ns also met
t_SU, setup            1.0    ns min    0.05 ns at most, short control-path bench, extracted slice (the setup and hold record)
t_H, hold              0.3    ns min    0.05 ns at most, short control-path bench, extracted slice (the setup and hold record)
Clock period           10     ns min    every pattern read back at 100 MHz at every corner, extracted
Calibration            48     cycles    17 cycles from RST_N release to CAL_DONE, every corner, extracted
=====================  =====  ========  ================================================================

6. Electrical characteristics
=============================

The table below gives the characteristics as minimum, typical (tt) and maximum over the five corners of section 3,
each with its bench and source. The offset and noise rows come from 20 fixed-seed mismatch samples at tt, where the
specification sets them; their typical column is the median.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Bench and source
   * - Read access, CLK to the last Q bit
     - 1.096
     - 1.247
     - 1.921
     - ns
     - macro, extracted; max at ss_hot
   * - Smallest split at SAE over every read
     - 103
     - 220
     - 323
     - mV
     - macro, extracted; min at ss_cold
   * - CLK to WLEN
     - 0.339
     - 0.400
     - 0.652
     - ns
     - macro, extracted
   * - WLEN to SAE
     - 0.295
     - 0.296
     - 0.449
     - ns
     - macro, extracted
   * - SAE edge, 10 to 90 %, across 16 amplifiers
     - 0.187
     - 0.188
     - 0.273
     - ns
     - macro, extracted
   * - SAE at 50 % to the amplifiers' decision
     - 0.213
     - 0.255
     - 0.397
     - ns
     - macro, extracted
   * - Decision to Q at 50 %
     - 0.300
     - 0.331
     - 0.563
     - ns
     - macro, extracted
   * - Precharge release ahead of the wordline, at device thresholds
     - 0.205
     - 0.257
     - 0.429
     - ns
     - macro, extracted
   * - Supply power, alternating reads and writes at 100 MHz
     -
     - 1.058
     -
     - mW
     - macro, extracted; tt only (limit 1.6)
   * - Calibration length
     - 17
     - 17
     - 17
     - cycles
     - macro, extracted, every corner; logic bench
   * - Read-back errors (checkerboard, inverse, walking one)
     - 0
     - 0
     - 0
     -
     - macro, extracted, every corner
   * - Split at SAE through the timer, mean less three sigma
     - 73.6
     - 149.0
     - 223.1
     - mV
     - bitcell, extracted, 20 samples a corner; min at ss_cold
   * - Offset after trim
     - 0.04
     - 1.87
     - 6.09
     - mV
     - sa_offset, extracted, 20 samples at tt (limit 4, stretch 2)
   * - Offset after trim, ss_cold and fs_cold
     - 0.27
     -
     - 5.24
     - mV
     - sa_offset, extracted, 10 samples a corner
   * - Offset before trim
     - 1.05
     - 6.81
     - 29.6
     - mV
     - sa_offset, extracted, 20 samples at tt
   * - Trim step in a read
     - 4.54
     - 5.63
     - 8.60
     - mV
     - sa_offset, extracted, 20 samples at tt
   * - Bitline kick of the input pair
     - 456
     - 460
     - 462
     - mV
     - sa_offset, extracted, 20 samples at tt
   * - Latch noise, .noise estimate
     - 2.12
     - 3.38
     - 4.26
     - mV rms
     - sa_offset, extracted, 20 samples at tt; an estimate from .noise at a held DC point
   * - Latch noise, transient estimate
     -
     - 1.15
     -
     - mV rms
     - sa_noise, amplifier leaf, schematic, one nominal run (make noise runs 20 samples)
   * - Trim range, amplifier alone (shorter end)
     - 61.8
     - 76.2
     - 86.8
     - mV
     - sa_trim, schematic; min at sf_hot (limit 40)
   * - Trim range, drawn slice (shorter end)
     - 108.6
     - 126.9
     - 149.9
     - mV
     - slice_trim, extracted; min at ss_hot (limit 40)

The energy of one cycle comes from the model's block simulations in the CI run (section 8): the control path (clock
branch, input latches, enables, decoder, wordline and timer, with the columns' loads) through one read, one write
and one idle cycle, and drawn slices with their bitline pairs through a read of each polarity and a write. The
table below gives it at tt and at sf_hot, split into the control path and the 16 columns.

==================  =============  ===============  ===========  =============  ===============  ===========
Cycle               tt, control    tt, 16 columns   tt, total    sf_hot, ctrl   sf_hot, columns  sf_hot, total
==================  =============  ===============  ===========  =============  ===============  ===========
Read (pJ)           3.35           12.43            15.78        4.16           15.44            19.60
Write (pJ)          2.54           2.81             5.36         3.25           3.51             6.75
Idle (pJ)           1.61           0                1.61         1.89           0                1.89
==================  =============  ===============  ===========  =============  ===============  ===========

Alternating reads and writes at 100 MHz take (15.78 + 5.36) / 2 pJ every 10 ns, 1.057 mW, against the 1.058 mW that
the macro run measured at tt. A read costs three times a write, almost all of it in the columns (0.78 pJ a column
against 0.18 pJ in a write); how that splits between the amplifier, its bitlines and the output latch, and the
standby current, are not given yet.

The clocked latch has no periodic noise analysis in ngspice, so both noise figures are estimates. The .noise figure
holds the latch at a DC point where its reset devices still conduct and reads high. The transient figure injects
seeded noise sources, sized from each dominant device's gm at the latch's own bias, and fits an S-curve to the
decisions; its standard error is about a quarter of the figure on one sample. It needs each device's own noise
source, so it runs on the amplifier leaf, not in the drawn slice.

7. Sense amplifier and trim
===========================

Each data bit has an eleven-transistor strong-arm latch. Beside each input device sit five groups of 1, 2, 4, 8 and
16 unit fingers switched by the trim bits, side A by T and side B by its complement, so the total width is constant
and code c sets an imbalance of 2(c - 16) + 1 units. One more unit, switched by CAL, adds half a step during the
search alone, so the residual offset after calibration is rounded. The input pair and the trim fingers are drawn
common-centroid in the slice. The figure below shows the amplifier's schematic as xschem draws it (tail at the
bottom, input pair, cross-coupled latch and reset devices above, each side's trim groups and their drivers beside
it), with the reason for each size beside the device.

.. image:: img/sa_schematic.png
   :width: 100%

The amplifier's figures come from the sa_offset bench, which simulates it inside the drawn slice's extraction as in
a read: the precharge lets go of the bitlines, a step lowers one line of the selected pair, and the timer fires SAE
into the load of 16 amplifiers. The search runs as in calibration, with the precharge on and CAL high. In a read the
input pair pulls both bitlines down by 360 to 460 mV as SAE rises, which lowers its transconductance while the trim
units keep their gate drive, so the step in a read is 4.5 to 8.6 mV a code at tt, against 3.7 to 4.8 mV for the
amplifier alone between resistive sources. Half a step then comes near the 4 mV limit, and the difference between
calibration (bitlines held) and a read (bitlines floating) adds to it, so the trimmed offset misses the limit in a
few samples at tt, ss_cold and fs_cold (section 6, signoff/pending). The plots below show the offset of the 20
samples before and after trim, and the trim transfer (offset against code) of the model at each corner with the
drawn slice's measured ends.

.. image:: img/offset_trim.png

.. image:: img/trim_transfer.png

The calibration search of one column in the macro run at tt is shown below: the trial bit is set, three decisions
are taken, and the bit is kept or cleared on the falling edge. The macro's amplifiers are matched in the sign-off
runs, so the search ends at code 16; with one mismatch draw (make mismatch) the columns ended at codes 12 to 20.

.. image:: img/calibration_search.png

The sense-enable timer fires SAE through a NAND of the trigger and SAEN with a minimum NMOS stack, whose fall tracks
the cell's pass gate and pull-down, and three drivers, the last a 20 um PMOS for an edge of about 0.2 ns across 16
amplifiers (section 6). Its schematic is below.

.. image:: img/timer_schematic.png
   :width: 100%


8. Behavioural model
====================

model/ratcol_model.sv is a real-number SystemVerilog model of the macro with its pins, running the calibration
logic's RTL unchanged (the model's document). Access is t_clk + t_timer + t_sa + t_out, with the split at SAE
dV = I_cell (t_sae - t_wl) / C_dl and regeneration t_sa = t0 + tau ln(VDD / (dV - Vos)); a read fails when dV does
not exceed the residual offset. Every macro run, and the model bench alone, first simulates the read path's blocks
at its own corner (control path with the columns' loads, drawn slices with their bitlines fired by the timer at
set waits, a cell, and the drawn slice's trim ends), fits the parameters and runs the model on the macro's own
stimulus. The decision noise is the worst transient estimate at tt (2.1 mV rms). The table below compares the
model with the transistors at each corner.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 10 14 14 14 8

   * - Corner
     - Access, transistors (ns)
     - Access, model (ns)
     - Error (%)
     - Split, transistors (mV)
     - Split, model (mV)
     - Model trim range (mV)
     - Cal. cycles
   * - tt
     - 1.247
     - 1.310
     - 5.0
     - 220
     - 222
     - 99.8
     - 17
   * - ss_cold
     - 1.916
     - 1.964
     - 2.5
     - 103
     - 138
     - 121.0
     - 17
   * - ss_hot
     - 1.921
     - 1.925
     - 0.2
     - 132
     - 109
     - 90.7
     - 17
   * - fs_cold
     - 1.528
     - 1.561
     - 2.2
     - 152
     - 136
     - 108.9
     - 17
   * - sf_hot
     - 1.096
     - 1.143
     - 4.3
     - 323
     - 182
     - 90.7
     - 17

The model's error is within the specification's 15 % at every corner (model_agreement). At tt its supply power on the
macro's power window is 1.004 mW against the transistors' 1.058 mW.

.. image:: img/access_corners.png

The model reads slow at every corner by 0.2 to 5 %, because its output stage (t_out) is taken from the slower Q edge
of one drawn slice. Its split at SAE lies above the macro's smallest at every corner but ss_hot, because the
macro's is the least over 16 columns and every read. The model's blocks still take the first drawing's loads on
SAE and the other control lines, and its regeneration fit has no input below 10 mV (signoff/pending). The model bench also prints the model's trim range (15 steps, the shorter end), which a project row
holds at 40 mV, and its split at SAE, which another holds at 25 mV.

The model's calibration yield (make yield, the yield record) draws 500 samples of 16 columns at each corner,
with offsets, trim steps and decision noise from 20 transistor samples of the amplifier at that corner, and
calibrates each with the trim-search RTL. The table below gives the result of its last run, which took its samples
from the amplifier alone between resistive sources, before the offset bench moved onto the drawn slice. It has not
been run on the drawn slice, whose trim step is larger (section 7).

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 16 16

   * - Corner
     - Offset sigma (mV)
     - Step (mV)
     - Noise (mV rms)
     - Within 4 mV (%)
     - Worst residual (mV)
   * - tt
     - 12.0
     - 4.07 +- 0.26
     - 0.90
     - 99.99
     - 4.19
   * - ss_cold
     - 11.1
     - 4.23 +- 0.54
     - 0.61
     - 100
     - 3.51
   * - ss_hot
     - 12.3
     - 3.53 +- 0.42
     - 0.75
     - 100
     - 3.41
   * - fs_cold
     - 11.3
     - 4.57 +- 0.67
     - 0.59
     - 100
     - 3.99
   * - sf_hot
     - 12.8
     - 3.30 +- 0.25
     - 1.04
     - 100
     - 3.89

One column in 40,000 ended beyond 4 mV (tt, -4.19 mV). Two of the 20 transistor samples at ss_cold stopped in the
noise estimate and were left out of that corner's figures. Among the transistor samples themselves the worst trimmed
offset was 4.32 mV at fs_cold, above the limit that the specification holds at tt.


9. Calibration logic and layout
===============================

The calibration logic (rtl/ratcol_cal.sv, 16 five-bit trim registers and the sequencer, with the kit clock gate
sky130_fd_sc_hd__dlclkp_1 ahead of it as in the macro) passes its self-checking bench on the model and its reset
test in Icarus, and goes through the stock OpenROAD flow on sky130hd at 100 MHz with a 5 % derate, early and late.
The table below gives the results (logic and flow benches).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Result
     - Bench
   * - Failed checks of the self-checking bench
     - 0
     - 0
     - logic
   * - Calibration length in the logic bench
     - at most 48 cycles
     - 17 cycles
     - logic
   * - Outputs unknown after reset (Icarus)
     - 0
     - 0
     - logic
   * - Detailed-routing violations
     - 0
     - 0
     - flow
   * - Setup slack, slow corner (ss_100C_1v60)
     - at least 0 ns
     - 0.238 ns
     - flow
   * - Hold slack, slow corner
     - at least 0 ns
     - 0.781 ns
     - flow
   * - Setup slack, fast corner (ff_n40C_1v95)
     - at least 0 ns
     - 1.669 ns
     - flow
   * - Hold slack, fast corner
     - at least 0 ns
     - 0.245 ns
     - flow
   * - Timing derate, early and late
     - at least 5 %
     - 5.00 %
     - flow

The flow's own LVS target fails as installed, and neither KLayout's DRC nor an LVS of the flow's GDS was run; the
tie cell is placed without the padding that the kit's npc rule may need. At the slow Liberty corner the trim
outputs arrive about 2.8 ns after the falling edge on which they change, so a new code settles about 3.1 ns before
the next sense enable at ss_cold (CLK to SAE 0.9 ns), against the 4 ns that the plan allowed; the trim lines need
only settle before SAE. The macro runs take the logic in d_cosim with a 300 ps output delay and do not see this.

One data bit's column slice (two bitline pairs, precharge, mux, write driver, trimmed sense amplifier and output
latch) is drawn by hand in Magic on the pitch of two bitcell columns, 4.80 um by 73.75 um (372 um2), DRC and LVS
clean. The bitlines run on metal 3 on the array's 2.4 um pitch. The input pair is a two-dimensional common centroid
with dummies at the row ends, the trim units are mirrored beside it, the tail lies under the pair and the latch is
mirrored inside a substrate ring, with the trim drivers outside the ring and the output latch beside the latch
outputs. Its capacitance extraction takes the schematic's place in every bench of the macro. The figure below shows
the drawing in three pieces, from the bitlines at the top left to the output latch at the bottom right.

.. image:: img/slice.png
   :width: 100%

The table below gives the extracted capacitance of each matched pair of nodes (matching bench on the slice's
extraction, the slice configuration's run). A difference is taken over the larger of the two; couplings not listed
are zero on both sides.

==========  ===================  =====================  =====================  =====================  =====================
Pair        Total (fF)           Coupling to SAE (fF)   Coupling to tail (fF)  Coupling to SEL (fF)   Coupling to SEL_B (fF)
==========  ===================  =====================  =====================  =====================  =====================
XA/XB       8.660/8.797, 1.56 %  0.2006/0.1990, 0.83 %  2.675/2.717, 1.57 %    0                      0
OUTN/OUTP   3.154/3.097, 1.81 %  0.1435/0.1422, 0.90 %  0                      0                      0
DL/DLB      7.837/7.897, 0.76 %  0.3191/0.3111, 2.50 %  0.3261/0.3315, 1.62 %  0.0444/0.0449, 1.05 %  0.0938/0.0942, 0.52 %
BL0/BLB0    2.257/2.289, 1.39 %  0                      0                      0.0378/0.0389, 2.90 %  0.0184/0.0184, 0 %
BL1/BLB1    2.291/2.266, 1.11 %  0                      0                      0.0389/0.0378, 2.90 %  0.0184/0.0184, 0 %
==========  ===================  =====================  =====================  =====================  =====================

Two pairs exceed the 2 % that the layout is held to (signoff/pending). Each bitline's coupling to SEL differs by
about 0.001 fF, from the other pair's select gates, which a slice extracted alone sees on one side only. DL and
DLB differ in their coupling to SAE at the one crossing of the pair. XA and XB carry 8.66 and 8.80 fF of wire,
against 8 fF.


10. Runs
========

Every figure of sections 5 to 9 not marked otherwise comes from one whole sign-off run, ``.ci/run`` on a clean clone
of commit d370b61 with an empty HOME (signoff 1.6c, ngspice 45). It ran 384 tests, then ``signoff run`` on both
configurations: SIGNOFF OPEN for the macro and for the slice, every failing row on the pending list (the trimmed
offset at tt, ss_cold and fs_cold, the crossing row, the slice's pair matching and its XA and XB wiring). The six
planted faults were all caught. The run took 61.0 minutes on 8 cores and 175.1 CPU minutes. The matched-node table
of section 9 comes from the same run's slice configuration. The setup and hold figures come from make setuphold on
the present design; the model's yield, the drift record and the sizing record come from earlier make targets on
the amplifier alone, as their sections say.

The figure below shows one read cycle of the macro run at tt: the clock, the selected wordline and SAE, column 0's
data lines and its Q.

.. image:: img/read_cycle.png

The plots are drawn from that run's folder by doc/img/plots.py.


=========================
ratcol real-number model
=========================

1. Model
========

model/ratcol_model.sv is a real-number SystemVerilog model of the macro for Icarus Verilog (-g2012). It runs the
trim-search RTL, rtl/ratcol_cal.sv with V = 3, unchanged inside it, so its calibration length and codes come from
the logic that is built. The table below gives its ports.

============  =========  =====================================================================
Port          Direction  Function
============  =========  =====================================================================
CLK           in         clock; inputs are taken on the rising edge
RST_N         in         asynchronous reset, active low; calibration starts when it rises
CE, WE        in         chip and write enable, ignored until CAL_DONE
A[3:0]        in         word address
D[15:0]       in         write data
Q[15:0]       out        read data, unknown until the first read after CAL_DONE
CAL_DONE      out        from the trim-search RTL
============  =========  =====================================================================

A write stores D in word A at the wordline time and leaves Q unchanged. A read drives Q at the access time after
the edge and holds it to the next read. Whether an edge operates is decided by CAL as latched while CLK was low,
so a reset asserted after the rising edge lets the write of that cycle finish, and one asserted in the low phase
before it keeps the write out.

1.1 Equations
-------------

Access is t_clk + t_timer + t_sa + t_out, with the wordline at t_wl = t_clk + t_dec and sense enable at
t_sae = t_clk + t_timer. The split at sense enable is dV = I_cell (t_sae - t_wl) / C_dl, which in the units of the
parameter file is dV_mV = 1000 i_cell_ua (t_timer_ns - t_dec_ns) / c_dl_ff; it is held between zero and VDD.
Regeneration is t_sa = t0 + tau ln(VDD / (dV - abs(Vos))), taken over the column with the largest residual offset
abs(Vos), and the read's access is that of its slowest column.

Each amplifier decides 1 when

    (v_dl - v_dlb) + offset_mv[k] + step_mv[k] (code - 16 + 0.5 - 0.5 CAL) + noise > 0

with a fresh Gaussian noise draw of rms noise_mv for every decision ($dist_normal, seeded by +seed=N, default 1).
In calibration both data lines sit at the precharge level and CAL adds the half-step finger, so the residual offset
after the search is offset_mv[k] + step_mv[k] (code - 15.5). A read of a stored 1 decides with v_dl - v_dlb = +dV
and a stored 0 with -dV. A column returns the wrong bit when its decision is wrong or when dV does not exceed its
abs(Vos); in the latter case it regenerates on the net input of the wrong sign, floored at 1 uV.

Energy per cycle is e_cal_pj while CAL is high (reset included), otherwise e_write_pj, e_read_pj or e_idle_pj,
and +power_from=N averages it from rising edge N (the first edge is 0) to the end of the run.

1.2 Parameter file
------------------

+params=PATH names a text file of "name value" lines; # starts a comment. Every name below must appear once. A
missing, unknown or repeated name, a value that is not a plain number, or one out of range ends the run with a
fatal error. t_clk_ns + t_timer_ns must also stay below 5 ns, so that calibration decisions land in the high phase.

======================  ======  ================  ==============================================
Name                    Unit    Range             Meaning
======================  ======  ================  ==============================================
vdd_v                   V       0.5 to 3          supply
t_clk_ns                ns      0 to 5            CLK to WLEN, both at 50 %
t_dec_ns                ns      0 to 5            WLEN to wordline at 50 %
t_timer_ns              ns      0 to 5            WLEN to SAE
i_cell_ua               uA      0.001 to 1000     read current of the cell
c_dl_ff                 fF      0.001 to 10000    data-line and bitline capacitance
t0_ns                   ns      -1 to 5           regeneration offset
tau_ns                  ns      0.0001 to 2       regeneration time constant
t_out_ns                ns      0 to 5            output latch and Q driver
noise_mv                mV      0 to 50           rms decision noise, every column
offset_mv_0 .. _15      mV      -500 to 500       untrimmed offset of each column
step_mv_0 .. _15        mV      -100 to 100       trim step of each column
e_read_pj and the rest  pJ      0 to 1000         energy per read, write, idle and calibration cycle
======================  ======  ================  ==============================================

2. Vector runner
================

model/ratcol_model_run.sv (top ratcol_model_run) reads +vectors=PATH, one line per rising edge:
"rst_n ce we addr data_hex", with addr decimal and data four hex digits. The clock period is 10 ns with the first
rising edge at 5 ns, and each line goes on at the falling edge before its rising edge. Q is checked 0.2 ns before
the next rising edge against a shadow memory of the writes made after CAL_DONE; words never written are not checked.
It prints one line per read, "read EDGE ADDR Q EXPECTED ACCESS_NS SPLIT_MV" (EXPECTED is ---- for an unwritten word),
and then the figures below.

========================  =====================================================================
Figure                    Meaning
========================  =====================================================================
model_reads               reads made after CAL_DONE
model_access_ns           worst access over those reads (printed when there is a read)
model_split_mv            smallest split at sense enable over those reads (likewise)
model_read_errors         reads whose Q differs from the word written
model_cal_cycles          rising edges between the last RST_N release and CAL_DONE
codes                     the sixteen trim codes, column 0 first
model_avg_mw              average power from +power_from (printed only with it)
model_worst_residual_mv   largest residual offset after calibration
========================  =====================================================================

src/ratcol/model_run.py writes the parameter and vector files (write_params, write_vectors), compiles the runner
(compile_model) and runs it (run_model), returning the figures and the list of reads. A non-zero exit, a missing
figure or a line it cannot read raises MeasureError.

3. Parameters from block simulations
====================================

src/ratcol/blocks.py simulates the blocks of the read path at signoff's corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and fits the parameters. The macro bench runs it before its own transient and the model bench
runs it alone, so each takes its parameters at its own corner. Two ngspice runs are made, about 40 CPU seconds
together.

The path deck holds three groups of blocks in one transient:

- The control path as in the macro (ctrl, rowdec, replica row, timer) with the 16 columns as their loads: on the
  selected wordline the pass gates of 32 cells and 10 fF of wire, and on SAE, PCH_B, SEL, SEL_B, WREN and CAL the
  input charge of one drawn slice, measured in the same deck at tt (SAE 12.6 fF a slice), 16 times, with 12 fF of
  wire. It takes a read, a write and an idle cycle and gives t_clk (CLK to WLEN), WLEN to the wordline, t_timer
  (WLEN to SAE) and the control path's energy in each cycle.
- Drawn slices with their two bitline pairs of 8 cells on one wordline, driven by a wldrv. Each slice's SAE comes
  from its own timer into the load of 15 other slices, so the edge is the macro's. One read of a stored 1 and one of
  a stored 0 fire at different waits after the wordline, two slices decide on splits of 10 and 30 mV held by
  sources, and one slice writes. They give the split against time, the decision time against the split, the output
  latch's delay in both directions and each column's energy.
- One cell reading a stored 1 onto bitlines held at the supply, for I_cell.

The trim deck finds the offset of a drawn slice at codes 0 and 31 by bisection over -400 to 400 mV (8 steps, one
decision a transient), with the same SAE edge and load. A slice's offset moved by about 160 mV from code 16 to
either end under a fast SAE edge but about 130 mV under the macro's edge, so the edge matters here.

The fit is:

==============  ==================================================================================================
Parameter       Taken as
==============  ==================================================================================================
t_clk_ns        CLK to WLEN at 50 %
t_dec_ns        WLEN to the wordline at 50 %, plus the delay from there to the start of the split, from the line
                through the two reads' splits against their waits
t_timer_ns      WLEN to SAE at 50 %
i_cell_ua       the cell's read current; c_dl_ff is I_cell over the slope of that line
t0_ns, tau_ns   least squares of the decision time on ln(VDD / dV) over the held splits and the read of a 1, with
                dV the split plus the residual offset at code 16; the read of a 0's longer decision is added to t0
t_out_ns        the slower of the output latch's two directions (Q falling)
offset_mv_k     minus the midpoint of the two trim ends, the same in every column (the macro's amplifiers are matched)
step_mv_k       the span between the trim ends over 31 codes
noise_mv        2.1 mV, the worst of the sa_offset bench's 20 transient estimates at tt (2.04 mV), rounded
                up; not a block simulation at the corner
e_read_pj       the control path's read cycle and 16 columns' reads; e_write_pj likewise with the write, e_idle_pj the
                control path's idle cycle, e_cal_pj taken equal to e_read_pj
==============  ==================================================================================================

A block figure that is missing, a split or effective input that is not positive, a parameter outside its range
(for example t_timer_ns outside 0.05 to 2 ns), a trim end at the edge of its bracket or more than one bisection step
still undecided at its sample fails the bench with a message naming it. The model bench prints the fitted timing
parameters, step_mv, trim_range_mv (15 steps, the shorter end), and the model's access_ns, split_mv, read_errors,
cal_cycles and avg_mw on the macro's stimulus; the macro bench prints model_access_ns, model_split_mv, model_avg_mw
at tt and model_error_pct, the model's access against the transistors' in percent.

4. Logic bench and reset test
=============================

python3 -m ratcol.logic compiles and runs two benches on the model with fixed parameters and prints failures,
cal_cycles and unknown_outputs. model/logic_tb.sv checks the calibration length (17 cycles, limit 48), every code,
the checkerboard, its inverse and the walking one over all 16 words, CE and WE held and toggling through a
calibration (the codes are unchanged and no write lands), a reset in mid-calibration (the search restarts and
completes) and resets in and just before a write. A code must equal floor(16 - offset / step), clamped to 0 to 31;
where 16 - offset / step lies within four noise rms (in offset) of a whole number n, the one decision that noise can
turn, the code may be n or n - 1. A reset 1 ns or 3 ns into a write must leave either the new or the old word,
never a mixture, and one 1 ns before the edge must leave the old word.

model/reset_tb.sv starts with every input unknown, asserts reset, calibrates, writes and reads, and resets again in
operation with unknown inputs. Every 0.5 ns it samples CAL, CAL_DONE and T of the trim-search RTL, the model's
CAL_DONE, and Q between the end of the first read after CAL_DONE and the next reset, and counts each bit ever seen
unknown.

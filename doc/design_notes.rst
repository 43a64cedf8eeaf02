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

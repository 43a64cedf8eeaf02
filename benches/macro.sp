* ---------------------------------------------------------------------------
* macro.sp  the whole macro in transistors, its supply and its loads
* ---------------------------------------------------------------------------
* Included by the macro run after the levels and the stimulus. Generated
* by benches/gen_macro.py; edit the generator, not this file.

* KLU, the sparse solver, as this ngspice build does by default. Device
* bypass skips a transistor whose terminals did not move since its last
* evaluation; with the step guard it left the codes, errors, split, access
* and power of a whole run at tt as they were, and took 18 % off the CPU
* time of a 400 ns cut at sf_hot.
.option klu bypass=1

* supply, moved only by the recalibration run
Vdd vdd 0 PWL(0 {vdd} {supply_at} {vdd} {supply_at + supply_ramp} {supply_to})

* macro
Xmac clk rst_n ce we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cal_done vdd 0 ratcol

* Q loads, one flip-flop input and 10 fF of wire each
Xld0 0 q0 0 0 vdd vdd ld0 sky130_fd_sc_hd__dfxtp_1
Cq0 q0 0 10f
Xld1 0 q1 0 0 vdd vdd ld1 sky130_fd_sc_hd__dfxtp_1
Cq1 q1 0 10f
Xld2 0 q2 0 0 vdd vdd ld2 sky130_fd_sc_hd__dfxtp_1
Cq2 q2 0 10f
Xld3 0 q3 0 0 vdd vdd ld3 sky130_fd_sc_hd__dfxtp_1
Cq3 q3 0 10f
Xld4 0 q4 0 0 vdd vdd ld4 sky130_fd_sc_hd__dfxtp_1
Cq4 q4 0 10f
Xld5 0 q5 0 0 vdd vdd ld5 sky130_fd_sc_hd__dfxtp_1
Cq5 q5 0 10f
Xld6 0 q6 0 0 vdd vdd ld6 sky130_fd_sc_hd__dfxtp_1
Cq6 q6 0 10f
Xld7 0 q7 0 0 vdd vdd ld7 sky130_fd_sc_hd__dfxtp_1
Cq7 q7 0 10f
Xld8 0 q8 0 0 vdd vdd ld8 sky130_fd_sc_hd__dfxtp_1
Cq8 q8 0 10f
Xld9 0 q9 0 0 vdd vdd ld9 sky130_fd_sc_hd__dfxtp_1
Cq9 q9 0 10f
Xld10 0 q10 0 0 vdd vdd ld10 sky130_fd_sc_hd__dfxtp_1
Cq10 q10 0 10f
Xld11 0 q11 0 0 vdd vdd ld11 sky130_fd_sc_hd__dfxtp_1
Cq11 q11 0 10f
Xld12 0 q12 0 0 vdd vdd ld12 sky130_fd_sc_hd__dfxtp_1
Cq12 q12 0 10f
Xld13 0 q13 0 0 vdd vdd ld13 sky130_fd_sc_hd__dfxtp_1
Cq13 q13 0 10f
Xld14 0 q14 0 0 vdd vdd ld14 sky130_fd_sc_hd__dfxtp_1
Cq14 q14 0 10f
Xld15 0 q15 0 0 vdd vdd ld15 sky130_fd_sc_hd__dfxtp_1
Cq15 q15 0 10f

* nodes the measurements read
.save v(clk) v(rst_n) v(cal_done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xmac.sae) v(xmac.pch_b) v(xmac.wlen) v(xmac.wl0) v(xmac.wl1)
+ v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7) v(xmac.xcol0.xslice.outp)
+ v(xmac.xcol0.xslice.outn) v(xmac.xcol0.xslice.dl) v(xmac.xcol0.xslice.dlb) v(xmac.t0_0)
+ v(xmac.t0_1) v(xmac.t0_2) v(xmac.t0_3) v(xmac.t0_4) v(xmac.xcol1.xslice.outp)
+ v(xmac.xcol1.xslice.outn) v(xmac.xcol1.xslice.dl) v(xmac.xcol1.xslice.dlb) v(xmac.t1_0)
+ v(xmac.t1_1) v(xmac.t1_2) v(xmac.t1_3) v(xmac.t1_4) v(xmac.xcol2.xslice.outp)
+ v(xmac.xcol2.xslice.outn) v(xmac.xcol2.xslice.dl) v(xmac.xcol2.xslice.dlb) v(xmac.t2_0)
+ v(xmac.t2_1) v(xmac.t2_2) v(xmac.t2_3) v(xmac.t2_4) v(xmac.xcol3.xslice.outp)
+ v(xmac.xcol3.xslice.outn) v(xmac.xcol3.xslice.dl) v(xmac.xcol3.xslice.dlb) v(xmac.t3_0)
+ v(xmac.t3_1) v(xmac.t3_2) v(xmac.t3_3) v(xmac.t3_4) v(xmac.xcol4.xslice.outp)
+ v(xmac.xcol4.xslice.outn) v(xmac.xcol4.xslice.dl) v(xmac.xcol4.xslice.dlb) v(xmac.t4_0)
+ v(xmac.t4_1) v(xmac.t4_2) v(xmac.t4_3) v(xmac.t4_4) v(xmac.xcol5.xslice.outp)
+ v(xmac.xcol5.xslice.outn) v(xmac.xcol5.xslice.dl) v(xmac.xcol5.xslice.dlb) v(xmac.t5_0)
+ v(xmac.t5_1) v(xmac.t5_2) v(xmac.t5_3) v(xmac.t5_4) v(xmac.xcol6.xslice.outp)
+ v(xmac.xcol6.xslice.outn) v(xmac.xcol6.xslice.dl) v(xmac.xcol6.xslice.dlb) v(xmac.t6_0)
+ v(xmac.t6_1) v(xmac.t6_2) v(xmac.t6_3) v(xmac.t6_4) v(xmac.xcol7.xslice.outp)
+ v(xmac.xcol7.xslice.outn) v(xmac.xcol7.xslice.dl) v(xmac.xcol7.xslice.dlb) v(xmac.t7_0)
+ v(xmac.t7_1) v(xmac.t7_2) v(xmac.t7_3) v(xmac.t7_4) v(xmac.xcol8.xslice.outp)
+ v(xmac.xcol8.xslice.outn) v(xmac.xcol8.xslice.dl) v(xmac.xcol8.xslice.dlb) v(xmac.t8_0)
+ v(xmac.t8_1) v(xmac.t8_2) v(xmac.t8_3) v(xmac.t8_4) v(xmac.xcol9.xslice.outp)
+ v(xmac.xcol9.xslice.outn) v(xmac.xcol9.xslice.dl) v(xmac.xcol9.xslice.dlb) v(xmac.t9_0)
+ v(xmac.t9_1) v(xmac.t9_2) v(xmac.t9_3) v(xmac.t9_4) v(xmac.xcol10.xslice.outp)
+ v(xmac.xcol10.xslice.outn) v(xmac.xcol10.xslice.dl) v(xmac.xcol10.xslice.dlb) v(xmac.t10_0)
+ v(xmac.t10_1) v(xmac.t10_2) v(xmac.t10_3) v(xmac.t10_4) v(xmac.xcol11.xslice.outp)
+ v(xmac.xcol11.xslice.outn) v(xmac.xcol11.xslice.dl) v(xmac.xcol11.xslice.dlb) v(xmac.t11_0)
+ v(xmac.t11_1) v(xmac.t11_2) v(xmac.t11_3) v(xmac.t11_4) v(xmac.xcol12.xslice.outp)
+ v(xmac.xcol12.xslice.outn) v(xmac.xcol12.xslice.dl) v(xmac.xcol12.xslice.dlb) v(xmac.t12_0)
+ v(xmac.t12_1) v(xmac.t12_2) v(xmac.t12_3) v(xmac.t12_4) v(xmac.xcol13.xslice.outp)
+ v(xmac.xcol13.xslice.outn) v(xmac.xcol13.xslice.dl) v(xmac.xcol13.xslice.dlb) v(xmac.t13_0)
+ v(xmac.t13_1) v(xmac.t13_2) v(xmac.t13_3) v(xmac.t13_4) v(xmac.xcol14.xslice.outp)
+ v(xmac.xcol14.xslice.outn) v(xmac.xcol14.xslice.dl) v(xmac.xcol14.xslice.dlb) v(xmac.t14_0)
+ v(xmac.t14_1) v(xmac.t14_2) v(xmac.t14_3) v(xmac.t14_4) v(xmac.xcol15.xslice.outp)
+ v(xmac.xcol15.xslice.outn) v(xmac.xcol15.xslice.dl) v(xmac.xcol15.xslice.dlb) v(xmac.t15_0)
+ v(xmac.t15_1) v(xmac.t15_2) v(xmac.t15_3) v(xmac.t15_4)

* bitcell read-disturb and write bench, one column
* ---------------------------------------------------------------------------
* Cell A (row 3, pair 0) and cell B (row 3, pair 1) share WL3, so each is
* half-selected while the other is read or written.
*   cycle  1  write 1 to B     cycle  6  write 1 to A
*   cycle  2  write 0 to A     cycles 7-9  read A
*   cycles 3-5  read A         cycle 10  write 0 to B
*                              cycles 11-12  read B
* Every cycle is 10 ns: precharge off at 0.2 ns, WL3 from 0.5 to 2.5 ns,
* SAE from 1.2 ns, precharge back at 5.5 ns.
* ---------------------------------------------------------------------------
.include netlist/column.sp

.param tcyc=10n tedge=100p

* supply
Vdd VDD 0 {vdd}

* wordline 3 through its own row driver, other rows off
Vwlen WLEN_S 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} 2n {tcyc})
Rwlen WLEN_S WLEN 200
Xwl3 VDD VDD VDD WLEN WL3 VDD 0 wldrv
Cwl3 WL3 0 10f

* precharge, sense enable, calibration off, trim at mid-scale
Vpch PCH_S 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} 5.3n {tcyc})
Rpch PCH_S PCH_B 200
Vsae SAE_S 0 PULSE(0 {vdd} 1.2n {tedge} {tedge} 4.3n {tcyc})
Rsae SAE_S SAE 200
Vcal CAL 0 0
Vt4 T4 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0

* select pair 1 in cycles 1 and 10-12, pair 0 otherwise
Vsel SEL_S 0 PWL(0 0 9.9n 0 10n {vdd} 19.9n {vdd} 20n 0 99.9n 0 100n {vdd})
Rsel SEL_S SEL 200
Vselb SELB_S 0 PWL(0 {vdd} 9.9n {vdd} 10n 0 19.9n 0 20n {vdd} 99.9n {vdd} 100n 0)
Rselb SELB_S SEL_B 200

* write data and enable in cycles 1, 2, 6 and 10
Vd D_S 0 PWL(0 {vdd} 19.9n {vdd} 20n 0 59.9n 0 60n {vdd} 99.9n {vdd} 100n 0)
Rd D_S D 200
Vdb DB_S 0 PWL(0 0 19.9n 0 20n {vdd} 59.9n {vdd} 60n 0 99.9n 0 100n {vdd})
Rdb DB_S DB 200
Vwren WREN_S 0 PWL(0 0 10.5n 0 10.6n {vdd} 12.5n {vdd} 12.6n 0
+ 20.5n 0 20.6n {vdd} 22.5n {vdd} 22.6n 0
+ 60.5n 0 60.6n {vdd} 62.5n {vdd} 62.6n 0
+ 100.5n 0 100.6n {vdd} 102.5n {vdd} 102.6n 0)
Rwren WREN_S WREN 200

* the column
Xcol 0 0 0 0 WL3 0 0 0 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD 0 column
Xq Q 0 0 VDD VDD QL sky130_fd_sc_hd__buf_1

* cell states at the end of each write and read window
.meas tran b_w1 find v(xcol.xc1_3.qt) at=19n
.meas tran a_w0 find v(xcol.xc0_3.qt) at=29n
.meas tran a_r0 find v(xcol.xc0_3.qt) at=59n
.meas tran b_r0 find v(xcol.xc1_3.qt) at=59n
.meas tran a_w1 find v(xcol.xc0_3.qt) at=69n
.meas tran a_r1 find v(xcol.xc0_3.qt) at=99n
.meas tran b_w0 find v(xcol.xc1_3.qt) at=109n
.meas tran b_r1 find v(xcol.xc1_3.qt) at=129n
.meas tran a_r2 find v(xcol.xc0_3.qt) at=129n

* low storage node bumps while the cell is read or half-selected
.meas tran bump_a0 max v(xcol.xc0_3.qt) from=30n to=59n
.meas tran bump_a1 max v(xcol.xc0_3.qc) from=70n to=99n
.meas tran bump_b1 max v(xcol.xc1_3.qc) from=20n to=99n
.meas tran bump_b0 max v(xcol.xc1_3.qt) from=110n to=129n

* write time of the two writes that flip a known state, wordline at 50 %
* to the storage node crossing
.meas tran tw_a1 trig v(WL3) val='vdd/2' td=60n rise=1 targ v(xcol.xc0_3.qt) val='vdd/2' td=60n rise=1
.meas tran tw_b0 trig v(WL3) val='vdd/2' td=100n rise=1 targ v(xcol.xc1_3.qt) val='vdd/2' td=100n fall=1

.meas tran failed_writes param='(b_w1 < vdd/2) + (a_w0 > vdd/2) + (a_w1 < vdd/2) + (b_w0 > vdd/2)'
.meas tran flips param='(a_r0 > vdd/2) + (b_r0 < vdd/2) + (a_r1 < vdd/2) + (b_r1 > vdd/2) + (a_r2 < vdd/2)'
.meas tran disturb_mv param='1e3*max(max(bump_a0, bump_a1), max(bump_b1, bump_b0))'
.meas tran write_ns param='1e9*max(tw_a1, tw_b0)'

* A 40 ps step ceiling kept every count and the disturb figure within 3 mV of a
* 10 ps ceiling at tt, fs_cold and sf_hot, and write_ns within 9 %, at 2.5 times less CPU.
.tran 10p 130n 0 40p
.end

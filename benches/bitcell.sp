* bitcell read-disturb, write and split bench, one column
* ---------------------------------------------------------------------------
* Cell A (row 3, pair 0) and cell B (row 3, pair 1) share WL3, so each is
* half-selected while the other is read or written.
*   cycle  0  read A (start-up state)   cycle  6  write 1 to A
*   cycle  1  write 1 to B              cycles 7-8  read A
*   cycle  2  write 0 to A              cycle  9  read B
*   cycles 3-5  read A                  cycle 10  write 0 to B
*                                       cycles 11-12  read B
* Every cycle is 6 ns with CLK rising 0.5 ns in and high for 3 ns. The
* wordline, sense enable, write enable and precharge come from the macro's
* own gates and timer, loaded as in the macro.
* ---------------------------------------------------------------------------
.include netlist/column.sp

* The macro's 10 ns cycle moved no figure against this one by more than
* 0.4 mV of split, 0.5 mV of bump or 1 % of write_ns at tt, ss_cold and
* fs_cold, over 130 ns of transient against 78 ns.
.param tcyc=6n tclk=0.5n tramp=125p

* ===========================================================================
* Supply and inputs
* ===========================================================================
Vdd VDD 0 {vdd}

* CLK with the macro bench's 0.1 ns 10-90 % edge
Vclk CLK 0 PULSE(0 {vdd} {tclk} {tramp} {tramp} {tcyc/2 - tramp} {tcyc})

* latched inputs, changed while CLK is low: WE in cycles 1, 2, 6 and 10,
* pair 1 selected in cycle 1 and cycles 9-12
Vwe WE_S 0 PWL(0 0 5.9n 0 6n {vdd} 17.9n {vdd} 18n 0 35.9n 0 36n {vdd} 41.9n {vdd} 42n 0
+ 59.9n 0 60n {vdd} 65.9n {vdd} 66n 0)
Rwe WE_S WE_L 200
Vsel SEL_S 0 PWL(0 0 5.9n 0 6n {vdd} 11.9n {vdd} 12n 0 53.9n 0 54n {vdd})
Rsel SEL_S SEL 200
Vselb SELB_S 0 PWL(0 {vdd} 5.9n {vdd} 6n 0 11.9n 0 12n {vdd} 53.9n {vdd} 54n 0)
Rselb SELB_S SEL_B 200
Vd D_S 0 PWL(0 {vdd} 11.9n {vdd} 12n 0 35.9n 0 36n {vdd} 59.9n {vdd} 60n 0)
Rd D_S D 200
Vdb DB_S 0 PWL(0 0 11.9n 0 12n {vdd} 35.9n {vdd} 36n 0 59.9n 0 60n {vdd})
Rdb DB_S DB 200

* calibration off, trim at mid-scale
Vcal CAL 0 0
Vt4 T4 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0

* ===========================================================================
* Enables, the gates of ctrl with CE high and CAL low
* ===========================================================================
* clock branch
Xcka CLK 0 0 VDD VDD CKA sky130_fd_sc_hd__clkbuf_4
Xckgate CKA 0 0 0 VDD VDD LCLK sky130_fd_sc_hd__dlclkp_1

* wordline enable, after the precharge's release and ended by WLOFF
Xnwloff WLOFF 0 0 VDD VDD NWLOFF sky130_fd_sc_hd__inv_1
Xwlen1 CKA VDD 0 0 VDD VDD WLENG sky130_fd_sc_hd__and2_2
Xwlen2 PCH_B NWLOFF WLENG 0 0 VDD VDD WLENB sky130_fd_sc_hd__nand3_4
Xwlen3 WLENB 0 0 VDD VDD WLEN sky130_fd_sc_hd__inv_6

* timer start and sense enable
Xtrig PCH_B WLENG 0 CKA 0 0 VDD VDD TRIG sky130_fd_sc_hd__a22o_2
Xread 0 WE_L 0 0 VDD VDD READ sky130_fd_sc_hd__nor2_1
Xsaen 0 READ CKA 0 0 VDD VDD SAEN sky130_fd_sc_hd__o21a_1
Xwren WLEN WE_L 0 0 VDD VDD WREN sky130_fd_sc_hd__and2_4

* precharge, back once the replica row is down
Xpch_on CLK WLR VDD 0 0 VDD VDD PCH_ON sky130_fd_sc_hd__o21ai_4
Xpch PCH_ON 0 0 VDD VDD PCH_B sky130_fd_sc_hd__clkinv_16

* ===========================================================================
* Timer, wordline 3 and the replica row
* ===========================================================================
Xtim TRIG SAEN SAE WLOFF VDD 0 timer
Xwl3 VDD VDD VDD WLEN WL3 VDD 0 wldrv
Xrepdrv VDD VDD VDD WLEN WLR VDD 0 wldrv

* ===========================================================================
* The column
* ===========================================================================
Xcol 0 0 0 0 WL3 0 0 0 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD 0 column
Xq Q 0 0 VDD VDD QL sky130_fd_sc_hd__buf_1

* ===========================================================================
* Loads of the other 15 columns and 7 rows
* ===========================================================================
* Each group stands for devices repeated across the macro, biased as they
* sit in a read, and carries mult so that its mismatch is the average of
* that many draws. Wire loads are those of netlist/ratcol.sp, and each
* slice's own wiring is its extraction's (SAE 7.1 fF, PCH_B 1.5 fF, WREN
* 1.0 fF a slice, in the hand-drawn slice). With the real cells, amplifiers, row drivers, write
* drivers and precharges in their place, SAE moved by 2 ps and write_ns by
* 5 % at ss_cold.

* WL3: 30 more cells, the pass gate on the high node off between two high
* terminals, the one on the low node conducting from its bitline
Xwl_hi VDD WL3 VDD 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=30 m=30
Xwl_lo VDD WL3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=30 m=30
Cwl3 WL3 0 10f

* replica row, as in the macro
Xrep 0 WLR 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=64 m=64

* WLEN: 7 more row drivers' input stages, their outputs held high by an
* address input that is off
Xwlen_p VDD WLEN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=7 m=7
Xwlen_n VDD WLEN N3_HELD 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7
Xwlen_s N3_HELD 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7

* SAE: 15 more amplifiers, four reset PMOS with their nodes high and the
* tail's two fingers, and the wiring
Xsae_p VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=60 m=60
Xsae_n 0 SAE 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=30 m=30
Csae SAE 0 118f

* PCH_B: 30 more precharges, every terminal high
Xpch_p VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=60 m=60
Xpch_e VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=30 m=30
Cpch_b PCH_B 0 34f

* WREN: 15 more write drivers, the stack that writes with its data line
* pulled low, the other held off by its data input
Xwren_on 0 WREN 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15
Xwren_off VDD WREN NL_HELD 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15
Xwren_data NL_HELD 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15
Cwren WREN 0 27f

* ===========================================================================
* Measures
* ===========================================================================
* cell states at the end of each write and read window
.meas tran b_w1 find v(xcol.xc1_3.qt) at=11n
.meas tran a_w0 find v(xcol.xc0_3.qt) at=17n
.meas tran a_r0 find v(xcol.xc0_3.qt) at=35n
.meas tran b_r0 find v(xcol.xc1_3.qt) at=35n
.meas tran a_w1 find v(xcol.xc0_3.qt) at=41n
.meas tran a_r1 find v(xcol.xc0_3.qt) at=59n
.meas tran b_w0 find v(xcol.xc1_3.qt) at=65n
.meas tran b_r1 find v(xcol.xc1_3.qt) at=77n
.meas tran a_r2 find v(xcol.xc0_3.qt) at=77n

* low storage node bumps while the cell is read or half-selected
.meas tran bump_a0 max v(xcol.xc0_3.qt) from=18n to=35n
.meas tran bump_a1 max v(xcol.xc0_3.qc) from=42n to=59n
.meas tran bump_b1 max v(xcol.xc1_3.qc) from=12n to=59n
.meas tran bump_b0 max v(xcol.xc1_3.qt) from=66n to=77n

* write time of the two writes that flip a known state, wordline at 50 %
* to the storage node crossing
.meas tran tw_a1 trig v(WL3) val='vdd/2' td=36n rise=1 targ v(xcol.xc0_3.qt) val='vdd/2' td=36n rise=1
.meas tran tw_b0 trig v(WL3) val='vdd/2' td=60n rise=1 targ v(xcol.xc1_3.qt) val='vdd/2' td=60n fall=1

* Data-line split at SAE 50 % in each read, signed so that a split towards
* the stored value is positive. A read whose SAE is missing would take the
* next read's, so its split is forced to -1 V unless SAE rose in its own
* high phase.
.meas tran tsae3 when v(SAE)='vdd/2' rise=1 td=18n
.meas tran tsae4 when v(SAE)='vdd/2' rise=1 td=24n
.meas tran tsae5 when v(SAE)='vdd/2' rise=1 td=30n
.meas tran tsae7 when v(SAE)='vdd/2' rise=1 td=42n
.meas tran tsae8 when v(SAE)='vdd/2' rise=1 td=48n
.meas tran tsae9 when v(SAE)='vdd/2' rise=1 td=54n
.meas tran tsae11 when v(SAE)='vdd/2' rise=1 td=66n
.meas tran tsae12 when v(SAE)='vdd/2' rise=1 td=72n
.meas tran dl3 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=18n
.meas tran dlb3 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=18n
.meas tran dl4 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=24n
.meas tran dlb4 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=24n
.meas tran dl5 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=30n
.meas tran dlb5 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=30n
.meas tran dl7 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=42n
.meas tran dlb7 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=42n
.meas tran dl8 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=48n
.meas tran dlb8 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=48n
.meas tran dl9 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=54n
.meas tran dlb9 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=54n
.meas tran dl11 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=66n
.meas tran dlb11 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=66n
.meas tran dl12 find v(xcol.xslice.dl) when v(SAE)='vdd/2' rise=1 td=72n
.meas tran dlb12 find v(xcol.xslice.dlb) when v(SAE)='vdd/2' rise=1 td=72n
.meas tran split3 param='tsae3 < 21e-9 ? dlb3 - dl3 : -1'
.meas tran split4 param='tsae4 < 27e-9 ? dlb4 - dl4 : -1'
.meas tran split5 param='tsae5 < 33e-9 ? dlb5 - dl5 : -1'
.meas tran split7 param='tsae7 < 45e-9 ? dl7 - dlb7 : -1'
.meas tran split8 param='tsae8 < 51e-9 ? dl8 - dlb8 : -1'
.meas tran split9 param='tsae9 < 57e-9 ? dl9 - dlb9 : -1'
.meas tran split11 param='tsae11 < 69e-9 ? dlb11 - dl11 : -1'
.meas tran split12 param='tsae12 < 75e-9 ? dlb12 - dl12 : -1'

.meas tran failed_writes param='(b_w1 < vdd/2) + (a_w0 > vdd/2) + (a_w1 < vdd/2) + (b_w0 > vdd/2)'
.meas tran flips param='(a_r0 > vdd/2) + (b_r0 < vdd/2) + (a_r1 < vdd/2) + (b_r1 > vdd/2) + (a_r2 < vdd/2)'
.meas tran disturb_mv param='1e3*max(max(bump_a0, bump_a1), max(bump_b1, bump_b0))'
.meas tran write_ns param='1e9*max(tw_a1, tw_b0)'
.meas tran split_a0_mv param='1e3*min(min(split3, split4), split5)'
.meas tran split_a1_mv param='1e3*min(split7, split8)'
.meas tran split_b1_mv param='1e3*split9'
.meas tran split_b0_mv param='1e3*min(split11, split12)'
.meas tran split_mv param='min(min(split_a0_mv, split_a1_mv), min(split_b1_mv, split_b0_mv))'

* ===========================================================================
* Transient
* ===========================================================================
* The split is taken where the data lines move by about 2 mV/ps, so a few
* picoseconds on SAE move it by several millivolts. At fs_cold, the default
* reltol put the nominal split 7 mV above a 15 ps step ceiling with a 40 ps
* one, reltol of 2e-4 and 3e-4 scattered it by 4 to 5 mV, and reltol 1e-4
* with a 40 ps ceiling came within 1.8 mV of a 15 ps ceiling. Step guards
* around each wordline pulse with longer steps elsewhere missed by up to
* 17 mV. Bypass and KLU moved the split by under 0.2 mV and save a fifth of
* the CPU.
.options bypass=1 klu reltol=1e-4
.tran 10p 78n 0 40p
.end

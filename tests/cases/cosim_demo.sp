* ratcol calibration logic in d_cosim, closed loop through kit cells
* ---------------------------------------------------------------------------
* cosim_demo.sp  trim search in d_cosim against resistor trim DACs
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8

* column offsets in trim steps
.param offset_0  = -15.2
.param offset_1  = -7.8
.param offset_2  = -0.3
.param offset_3  = 0.3
.param offset_4  = 3.3
.param offset_5  = 14.8
.param offset_6  = -16.5
.param offset_7  = 16.5
.param offset_8  = 0.2
.param offset_9  = -1.0
.param offset_10 = 0.7
.param offset_11 = -11.2
.param offset_12 = 9.7
.param offset_13 = -3.9
.param offset_14 = 5.2
.param offset_15 = -6.3

* ---------------------------------------------------------------------------
* Bridges and the logic
* ---------------------------------------------------------------------------
* Inputs cross at one threshold. A band between in_low and in_high makes the
* bridge pass through X, and Icarus takes 0-X-1 as two clock edges.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=50p t_fall=50p
.model decision  adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p
.model sense     d_dff clk_delay=100p set_delay=100p reset_delay=100p
+                      rise_delay=50p fall_delay=50p
* ngspice expands no variable in a model string and lower-cases it, so $ROOT
* is substituted by the runner, as signoff does, and the path must be lower
* case. The 300 ps delay stands for a kit flip-flop's clock-to-output.
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ratcol_cal.vvp"]
+                          delay=300p

* ---------------------------------------------------------------------------
* One column: trim buffers, DAC, comparator, decision flip-flop
* ---------------------------------------------------------------------------
* A column stands in for a sense amplifier. The DAC level is compared with a
* reference set by the offset, and the decision is held from the gated clock's
* rising edge, as the output latch holds Q.
.subckt trim_column dt4 dt3 dt2 dt1 dt0 dclk dq vdd vss offset=0
atrim [dt4 dt3 dt2 dt1 dt0] [t4_a t3_a t2_a t1_a t0_a] logic_out
xb4 t4_a vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xb3 t3_a vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xb2 t2_a vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xb1 t1_a vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xb0 t0_a vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1

* megohm legs keep the buffers' drop below 0.02 step
r4 t4 level 1Meg
r3 t3 level 2Meg
r2 t2 level 4Meg
r1 t1 level 8Meg
r0 t0 level 16Meg
vref reference vss {vdd*(15.5+offset)/31}

acompare [%vd(level reference)] [ddecision] decision
asense ddecision dclk NULL NULL dq NULL sense
.ends trim_column

* ---------------------------------------------------------------------------
* Supply, clock, reset
* ---------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 23n 0 23.1n {vdd})
rrst rst_source rst_in 100
xbrst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

xgate clk cal 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
ain [gclk rst] [dgclk drst] logic_in

* ---------------------------------------------------------------------------
* Logic and its status outputs
* ---------------------------------------------------------------------------
acal [dgclk drst dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+    [dcal ddone
+     dt15_4 dt15_3 dt15_2 dt15_1 dt15_0 dt14_4 dt14_3 dt14_2 dt14_1 dt14_0
+     dt13_4 dt13_3 dt13_2 dt13_1 dt13_0 dt12_4 dt12_3 dt12_2 dt12_1 dt12_0
+     dt11_4 dt11_3 dt11_2 dt11_1 dt11_0 dt10_4 dt10_3 dt10_2 dt10_1 dt10_0
+     dt9_4 dt9_3 dt9_2 dt9_1 dt9_0 dt8_4 dt8_3 dt8_2 dt8_1 dt8_0
+     dt7_4 dt7_3 dt7_2 dt7_1 dt7_0 dt6_4 dt6_3 dt6_2 dt6_1 dt6_0
+     dt5_4 dt5_3 dt5_2 dt5_1 dt5_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0
+     dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+     dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt0_4 dt0_3 dt0_2 dt0_1 dt0_0] calibration

astatus [dcal ddone] [cal_a done_a] logic_out
xbcal cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xbdone done_a 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1
cdone cal_done 0 5f

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------
x0  dt0_4  dt0_3  dt0_2  dt0_1  dt0_0  dgclk dq0  vdd 0 trim_column offset={offset_0}
x1  dt1_4  dt1_3  dt1_2  dt1_1  dt1_0  dgclk dq1  vdd 0 trim_column offset={offset_1}
x2  dt2_4  dt2_3  dt2_2  dt2_1  dt2_0  dgclk dq2  vdd 0 trim_column offset={offset_2}
x3  dt3_4  dt3_3  dt3_2  dt3_1  dt3_0  dgclk dq3  vdd 0 trim_column offset={offset_3}
x4  dt4_4  dt4_3  dt4_2  dt4_1  dt4_0  dgclk dq4  vdd 0 trim_column offset={offset_4}
x5  dt5_4  dt5_3  dt5_2  dt5_1  dt5_0  dgclk dq5  vdd 0 trim_column offset={offset_5}
x6  dt6_4  dt6_3  dt6_2  dt6_1  dt6_0  dgclk dq6  vdd 0 trim_column offset={offset_6}
x7  dt7_4  dt7_3  dt7_2  dt7_1  dt7_0  dgclk dq7  vdd 0 trim_column offset={offset_7}
x8  dt8_4  dt8_3  dt8_2  dt8_1  dt8_0  dgclk dq8  vdd 0 trim_column offset={offset_8}
x9  dt9_4  dt9_3  dt9_2  dt9_1  dt9_0  dgclk dq9  vdd 0 trim_column offset={offset_9}
x10 dt10_4 dt10_3 dt10_2 dt10_1 dt10_0 dgclk dq10 vdd 0 trim_column offset={offset_10}
x11 dt11_4 dt11_3 dt11_2 dt11_1 dt11_0 dgclk dq11 vdd 0 trim_column offset={offset_11}
x12 dt12_4 dt12_3 dt12_2 dt12_1 dt12_0 dgclk dq12 vdd 0 trim_column offset={offset_12}
x13 dt13_4 dt13_3 dt13_2 dt13_1 dt13_0 dgclk dq13 vdd 0 trim_column offset={offset_13}
x14 dt14_4 dt14_3 dt14_2 dt14_1 dt14_0 dgclk dq14 vdd 0 trim_column offset={offset_14}
x15 dt15_4 dt15_3 dt15_2 dt15_1 dt15_0 dgclk dq15 vdd 0 trim_column offset={offset_15}

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* Rising CLK edges cross half supply at 50 ps past each 10 ns.
.meas tran t_release   when v(rst)='vdd/2' rise=1
.meas tran t_done      when v(cal_done)='vdd/2' rise=1
.meas tran t_cal_fall  when v(cal)='vdd/2' fall=1
.meas tran t_gclk_last when v(gclk)='vdd/2' rise=last
.meas tran cal_cycles  param='floor((t_done-50p)/10n) - floor((t_release-50p)/10n)'
.meas tran status_skew_ps   param='(t_done-t_cal_fall)*1e12'
.meas tran gated_margin_ns  param='(t_done-t_gclk_last)*1e9'
.meas tran cal_end     find v(cal) at=255n
.meas tran done_end    find v(cal_done) at=255n

.meas tran level_0  find v(x0.level) at=255n
.meas tran level_1  find v(x1.level) at=255n
.meas tran level_2  find v(x2.level) at=255n
.meas tran level_3  find v(x3.level) at=255n
.meas tran level_4  find v(x4.level) at=255n
.meas tran level_5  find v(x5.level) at=255n
.meas tran level_6  find v(x6.level) at=255n
.meas tran level_7  find v(x7.level) at=255n
.meas tran level_8  find v(x8.level) at=255n
.meas tran level_9  find v(x9.level) at=255n
.meas tran level_10 find v(x10.level) at=255n
.meas tran level_11 find v(x11.level) at=255n
.meas tran level_12 find v(x12.level) at=255n
.meas tran level_13 find v(x13.level) at=255n
.meas tran level_14 find v(x14.level) at=255n
.meas tran level_15 find v(x15.level) at=255n

.meas tran code_0  param='floor(level_0*31/vdd + 0.5)'
.meas tran code_1  param='floor(level_1*31/vdd + 0.5)'
.meas tran code_2  param='floor(level_2*31/vdd + 0.5)'
.meas tran code_3  param='floor(level_3*31/vdd + 0.5)'
.meas tran code_4  param='floor(level_4*31/vdd + 0.5)'
.meas tran code_5  param='floor(level_5*31/vdd + 0.5)'
.meas tran code_6  param='floor(level_6*31/vdd + 0.5)'
.meas tran code_7  param='floor(level_7*31/vdd + 0.5)'
.meas tran code_8  param='floor(level_8*31/vdd + 0.5)'
.meas tran code_9  param='floor(level_9*31/vdd + 0.5)'
.meas tran code_10 param='floor(level_10*31/vdd + 0.5)'
.meas tran code_11 param='floor(level_11*31/vdd + 0.5)'
.meas tran code_12 param='floor(level_12*31/vdd + 0.5)'
.meas tran code_13 param='floor(level_13*31/vdd + 0.5)'
.meas tran code_14 param='floor(level_14*31/vdd + 0.5)'
.meas tran code_15 param='floor(level_15*31/vdd + 0.5)'

* The search must end at floor(15.5 + offset), clamped to 0..31. floor() in a
* measure can miss an integer by an ulp, so codes are compared with half a
* step of slack rather than by equality.
.meas tran code_misses param='
+ (abs(code_0  - max(0, min(31, floor(15.5 + offset_0)))) > 0.5)  +
+ (abs(code_1  - max(0, min(31, floor(15.5 + offset_1)))) > 0.5)  +
+ (abs(code_2  - max(0, min(31, floor(15.5 + offset_2)))) > 0.5)  +
+ (abs(code_3  - max(0, min(31, floor(15.5 + offset_3)))) > 0.5)  +
+ (abs(code_4  - max(0, min(31, floor(15.5 + offset_4)))) > 0.5)  +
+ (abs(code_5  - max(0, min(31, floor(15.5 + offset_5)))) > 0.5)  +
+ (abs(code_6  - max(0, min(31, floor(15.5 + offset_6)))) > 0.5)  +
+ (abs(code_7  - max(0, min(31, floor(15.5 + offset_7)))) > 0.5)  +
+ (abs(code_8  - max(0, min(31, floor(15.5 + offset_8)))) > 0.5)  +
+ (abs(code_9  - max(0, min(31, floor(15.5 + offset_9)))) > 0.5)  +
+ (abs(code_10 - max(0, min(31, floor(15.5 + offset_10)))) > 0.5) +
+ (abs(code_11 - max(0, min(31, floor(15.5 + offset_11)))) > 0.5) +
+ (abs(code_12 - max(0, min(31, floor(15.5 + offset_12)))) > 0.5) +
+ (abs(code_13 - max(0, min(31, floor(15.5 + offset_13)))) > 0.5) +
+ (abs(code_14 - max(0, min(31, floor(15.5 + offset_14)))) > 0.5) +
+ (abs(code_15 - max(0, min(31, floor(15.5 + offset_15)))) > 0.5)'

.meas tran failures param='code_misses + (abs(cal_cycles - 17) > 0.5) + (gated_margin_ns <= 0)
+ + (cal_end > 0.1*vdd) + (done_end < 0.9*vdd)'

.control
set num_threads=1
save rst cal cal_done gclk
save x0.level x1.level x2.level x3.level x4.level x5.level x6.level x7.level
save x8.level x9.level x10.level x11.level x12.level x13.level x14.level x15.level
tran 100p 260n
quit
.endc
.end

stimulus supply check
* ---------------------------------------------------------------------------
* stimulus_supply.sp  generated sources against the supply parameter
* ---------------------------------------------------------------------------
.param vdd=1.62
.include stim/macro.sp

Cclk   clk   0 10f
Crst_n rst_n 0 10f

.control
set num_threads=1
tran 10p 40n
write supply.raw v(clk) v(rst_n)
.endc
.end

* checkerboard with every input changing 0.2 ns after the rising edge, as flip-flops on CLK drive them
.include benches/stim/flop.sp
.include benches/macro.sp

.tran 100p {tstop}
.control
set xtrtol=7
run
write pattern.raw
quit
.endc
.end

* supply power at 100 MHz, alternating writes and reads
.include benches/stim/power.sp
.include benches/macro.sp

.save i(vdd)
.meas tran idd_avg avg i(vdd) from={tpow_start} to={tpow_stop}
.meas tran avg_mw param='-1e3*vdd*idd_avg'
.tran 100p {tstop}
.control
set xtrtol=7
run
quit
.endc
.end

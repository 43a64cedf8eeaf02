* sa_trim  trim range, step and data-line kick of the sense amplifier
* ---------------------------------------------------------------------------
* sa_trim.sp  trim range, step and data-line kick of the sense amplifier
* ---------------------------------------------------------------------------

.param split = 0
.param code  = 16
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2)  - 2*floor(code/4)}
.param bit2  = {floor(code/4)  - 2*floor(code/8)}
.param bit3  = {floor(code/8)  - 2*floor(code/16)}
.param bit4  = {floor(code/16) - 2*floor(code/32)}

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VSS   vss 0 0

* ---------------------------------------------------------------------------
* Data lines
* ---------------------------------------------------------------------------
* The low line drops from the precharge level, as in a read. The source
* resistance stands for the column mux.
VDL   dl_src  0 {vdd - max(-split, 0)}
VDLB  dlb_src 0 {vdd - max(split, 0)}
RDL   dl_src  dl  2k
RDLB  dlb_src dlb 2k
CDL   dl  0 20f
CDLB  dlb 0 20f

* ---------------------------------------------------------------------------
* Sense enable and trim lines
* ---------------------------------------------------------------------------
VSAE  sae_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)
RSAE  sae_src sae_in 100
XSAE  sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_8
CSAE  sae 0 10f

VT4   t4_src  0 {vdd*bit4}
VT3   t3_src  0 {vdd*bit3}
VT2   t2_src  0 {vdd*bit2}
VT1   t1_src  0 {vdd*bit1}
VT0   t0_src  0 {vdd*bit0}
VTB4  tb4_src 0 {vdd*(1 - bit4)}
VTB3  tb3_src 0 {vdd*(1 - bit3)}
VTB2  tb2_src 0 {vdd*(1 - bit2)}
VTB1  tb1_src 0 {vdd*(1 - bit1)}
VTB0  tb0_src 0 {vdd*(1 - bit0)}
VCAL  cal_src 0 0
XBT4  t4_src  vss vss vdd vdd t4  sky130_fd_sc_hd__buf_2
XBT3  t3_src  vss vss vdd vdd t3  sky130_fd_sc_hd__buf_2
XBT2  t2_src  vss vss vdd vdd t2  sky130_fd_sc_hd__buf_2
XBT1  t1_src  vss vss vdd vdd t1  sky130_fd_sc_hd__buf_2
XBT0  t0_src  vss vss vdd vdd t0  sky130_fd_sc_hd__buf_2
XBTB4 tb4_src vss vss vdd vdd tb4 sky130_fd_sc_hd__buf_2
XBTB3 tb3_src vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_2
XBTB2 tb2_src vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_2
XBTB1 tb1_src vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_2
XBTB0 tb0_src vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_2
XBCAL cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Amplifier, output latch and its load
* ---------------------------------------------------------------------------
XSA   dl dlb sae outp outn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 cal vdd vss sa
XOUT  outp outn q vdd vss outlatch
XFF   vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ    q 0 10f

.control
set num_threads=1
save v(vdd) v(sae) v(dl) v(dlb) v(q)

foreach code 0 16 31
  alterparam code = $code

  * data-line kick at equal inputs
  alterparam split = 0
  reset
  tran 2p 2.5n
  let vhalf = v(vdd)[0]/2
  meas tran tsae when v(sae)=$&vhalf rise=1
  let tk = tsae + 50p
  meas tran dl_at find v(dl) at=$&tk
  meas tran dlb_at find v(dlb) at=$&tk
  let kick = (dl_at - dlb_at)*1e3
  echo "dl_kick_c{$code}_mv = $&kick"
  destroy all

  * offset by bisection of the split
  set lo = -0.08
  set hi = 0.08
  let step = 0
  while step < 11
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam split = $mid
    reset
    tran 2p 2.5n
    let qend = v(q)[length(v(q)) - 1]
    let qhigh = qend gt v(vdd)[0]/2
    if qhigh
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
    let step = step + 1
  end
  let offset = ($lo + $hi)/2*1e3
  echo "offset_c{$code}_mv = $&offset"
  destroy all
end
.endc

.end

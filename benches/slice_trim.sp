* slice_trim  trim range of the sense amplifier inside the drawn slice
* ---------------------------------------------------------------------------
* slice_trim.sp  trim range of the sense amplifier inside the drawn slice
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
* Bitlines
* ---------------------------------------------------------------------------
* Pair 0 is selected and its low line drops from the precharge level, as in
* a read. Pair 1 stays precharged.
VBL0  bl0_src  0 {vdd - max(-split, 0)}
VBLB0 blb0_src 0 {vdd - max(split, 0)}
RBL0  bl0_src  bl0  1k
RBLB0 blb0_src blb0 1k
CBL0  bl0  0 20f
CBLB0 blb0 0 20f
VBL1  bl1  0 {vdd}
VBLB1 blb1 0 {vdd}

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Precharge off, pair 0 selected, no write.
VPCH  pch_b 0 {vdd}
VSEL  sel   0 0
VSELB sel_b 0 {vdd}
VWREN wren  0 0
VD    d     0 0
VDB   db    0 0

VSAE  sae_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)
RSAE  sae_src sae_in 100
XSAE  sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_8
CSAE  sae 0 10f

* ---------------------------------------------------------------------------
* Trim and calibration lines
* ---------------------------------------------------------------------------
* T from kit buffers; the slice makes its own complement.
VT4   t4_src 0 {vdd*bit4}
VT3   t3_src 0 {vdd*bit3}
VT2   t2_src 0 {vdd*bit2}
VT1   t1_src 0 {vdd*bit1}
VT0   t0_src 0 {vdd*bit0}
XBT4  t4_src vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
XBT3  t3_src vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
XBT2  t2_src vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
XBT1  t1_src vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
XBT0  t0_src vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
VCAL  cal_src 0 0
XBCAL cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Slice and the load on Q
* ---------------------------------------------------------------------------
XSL   bl0 blb0 bl1 blb1 pch_b sel sel_b d db wren sae t4 t3 t2 t1 t0 cal q vdd vss slice
XFF   vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ    q 0 10f

* Q is read 2.9 ns after SAE, not 1.4 ns as for the amplifier alone: the
* drawn slice's wiring makes the latch and the output latch up to twice as
* slow as with the schematic's wire loads. The bracket is 300 mV because the
* ends of the trim range come near 200 mV at ss_cold.
.control
set num_threads=1
save v(vdd) v(q)
let offsets = vector(3)
set home = $curplot
set complete = 1

foreach index 0 1 2
  if $index = 0
    set code = 0
  end
  if $index = 1
    set code = 16
  end
  if $index = 2
    set code = 31
  end
  alterparam code = $code

  * Q must be 0 at the low end of the bracket and 1 at the high end
  set low = -0.3
  set high = 0.3
  alterparam split = $low
  reset
  tran 10p 4n
  let qend = v(q)[length(v(q)) - 1]
  if qend gt 0.3*v(vdd)[0]
    echo "slice_trim: Q is not 0 at $low V split, code $code"
    set complete = 0
  end
  destroy $curplot
  alterparam split = $high
  reset
  tran 10p 4n
  let qend = v(q)[length(v(q)) - 1]
  if qend lt 0.7*v(vdd)[0]
    echo "slice_trim: Q is not 1 at $high V split, code $code"
    set complete = 0
  end
  destroy $curplot

  * offset by bisection, 600 mV / 2^13 = 0.07 mV
  repeat 13
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam split = $middle
    reset
    tran 10p 4n
    let qend = v(q)[length(v(q)) - 1]
    let qhigh = qend gt 0.7*v(vdd)[0]
    let qlow = qend lt 0.3*v(vdd)[0]
    if qhigh
      set high = $middle
    else
      if qlow
        set low = $middle
      else
        echo "slice_trim: Q undecided at $middle V split, code $code"
        set complete = 0
      end
    end
    destroy $curplot
  end
  setplot $home
  let offsets[$index] = ($low + $high)/2*1e3
  let offset = offsets[$index]
  echo "offset_c{$code}_mv = $&offset"
end

* range ends, code 16 to 0 and code 16 to 31
setplot $home
if $complete = 1
  let range_lo = offsets[0] - offsets[1]
  let range_hi = offsets[1] - offsets[2]
  let range = range_lo
  if range_hi lt range_lo
    let range = range_hi
  end
  echo "range_lo_mv = $&range_lo"
  echo "range_hi_mv = $&range_hi"
  echo "range_mv = $&range"
else
  echo "slice_trim: trim range not measured"
end
.endc

.end

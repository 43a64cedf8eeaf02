#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ctrl.py  types out the control block from kit standard cells
# ---------------------------------------------------------------------------
import schgen

BITS = 16


def build(s):
    s.ports_from("CLK CE WE A3 A2 A1 A0", "in")
    s.ports_from(" ".join(f"D{bit}" for bit in reversed(range(BITS))), "in")
    s.ports_from("CAL WLOFF WLR", "in")
    s.ports_from("WLEN TRIG SAEN PCH_B WREN SEL SEL_B A3T A3C A2T A2C A1T A1C LCLK", "out")
    s.ports_from(" ".join(f"DI{bit}" for bit in reversed(range(BITS))), "out")
    s.ports_from(" ".join(f"DB{bit}" for bit in reversed(range(BITS))), "out")
    s.ports_from("VDD VSS")

    # clock branches
    s.cell("clkbuf_4", "XCKA", "enable branch, ahead of the latch clock", A="CLK", X="CKA")
    s.cell("clkbuf_8", "XCKL", "23 latch gates", A="CLK", X="CKL")

    # input latches, transparent while CLK is low
    s.cell("dlxbn_1", "XLCE", "both outputs, to shorten the sense-enable path", D="CE", GATE_N="CKL",
           Q="CE_L", Q_N="CE_N")
    for name in ("WE", "A3", "A2", "A1", "A0"):
        s.cell("dlxtn_1", f"XL{name}", D=name, GATE_N="CKL", Q=f"{name}_L")
    for bit in range(BITS):
        s.cell("dlxtn_1", f"XLD{bit}", D=f"D{bit}", GATE_N="CKL", Q=f"DI{bit}")
        s.cell("inv_1", f"XDB{bit}", A=f"DI{bit}", Y=f"DB{bit}")

    # CAL reaches the wordline, precharge, column select and sense enable only
    # through this latch, which opens while CLK is low and every wordline is
    # down. A reset asserted in a write then lets the write finish.
    s.cell("dlxtn_1", "XLCAL", D="CAL", GATE_N="CKL", Q="CAL_L")

    # wordline enable, ended early by the timer
    # The wordline waits for PCH_B itself, so it never rises under a
    # precharge that still conducts. PCH_B is low whenever CAL_L is high, so
    # it also blocks the wordline in calibration.
    s.cell("inv_1", "XNCAL", A="CAL_L", Y="NCAL")
    s.cell("inv_1", "XNWLOFF", A="WLOFF", Y="NWLOFF")
    s.cell("and2_2", "XWLEN1", "WLEN and TRIG", A="CKA", B="CE_L", X="WLENG")
    s.cell("nand3_4", "XWLEN2", "PCH_B on the input next to the output", A="PCH_B", B="NWLOFF",
           C="WLENG", Y="WLENB")
    s.cell("inv_6", "XWLEN3", "9 row NAND gates and the WREN gate", A="WLENB", Y="WLEN")

    # timer start
    # In reads and writes TRIG waits for PCH_B as WLEN does, so the split and
    # the write pulse are still timed from the wordline. In calibration the
    # precharge stays on and CKA alone starts the timer.
    s.cell("a22o_2", "XTRIG", A1="PCH_B", A2="WLENG", B1="CAL", B2="CKA", X="TRIG")

    # SAE starts with TRIG, so SAEN must settle before CKA rises. A WE that
    # arrives late would otherwise pulse SAE in a write, and the pulse also
    # ends the write's wordline. Two gates after the WE latch keep that
    # window short. CAL is the latched one, for the same reason.
    s.cell("nor2_1", "XRD", A="CE_N", B="WE_L", Y="READ")
    s.cell("o21a_1", "XSAEN", A1="CAL_L", A2="READ", B1="CKA", X="SAEN")
    s.cell("and2_4", "XWREN", "16 write-driver stacks", A="WLEN", B="WE_L", X="WREN")

    # precharge, on in calibration, back only once the wordline is down
    # Two stages from the CLK pin, because the wordline and the timer wait
    # for the release.
    s.cell("o21ai_4", "XPCH1", "drives the final inverter's 16-unit input", A1="CLK", A2="WLR", B1="NCAL",
           Y="PCH_ON")
    s.cell("clkinv_16", "XPCH2", "96 precharge gates, 12 fF of wire, WLEN and TRIG gates", A="PCH_ON", Y="PCH_B")

    # column select, input 0 in calibration
    s.cell("and2_1", "XSEL1", A="A0_L", B="NCAL", X="SELX")
    s.cell("buf_4", "XSEL2", "64 mux gates", A="SELX", X="SEL")
    s.cell("inv_4", "XSEL3", "64 mux gates", A="SELX", Y="SEL_B")

    # row predecode
    for bit in ("A3", "A2", "A1"):
        s.cell("buf_2", f"XP{bit}T", A=f"{bit}_L", X=f"{bit}T")
        s.cell("inv_2", f"XP{bit}C", A=f"{bit}_L", Y=f"{bit}C")

    # logic clock, gated off once calibration is done
    s.cell("dlclkp_1", "XLCLK", "logic draws only leakage after calibration", CLK="CKA", GATE="CAL", GCLK="LCLK")


if __name__ == "__main__":
    schgen.main(build)

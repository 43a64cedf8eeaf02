#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_macro.py  types out benches/macro.sp
# ---------------------------------------------------------------------------
from pathlib import Path

BITS = range(16)
ROWS = range(8)
HERE = Path(__file__).resolve().parent


def saved_nodes():
    nodes = ["clk", "rst_n", "cal_done"] + [f"q{bit}" for bit in BITS]
    nodes += ["xmac.sae", "xmac.pch_b", "xmac.wlen"] + [f"xmac.wl{row}" for row in ROWS]
    for bit in BITS:
        nodes += [f"xmac.xcol{bit}.xslice.{net}" for net in ("outp", "outn", "dl", "dlb")]
        nodes += [f"xmac.t{bit}_{k}" for k in range(5)]
    lines, line = [], ".save"
    for node in nodes:
        item = f" v({node})"
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+"
        line += item
    return lines + [line]


def main():
    q = " ".join(f"q{bit}" for bit in reversed(BITS))
    d = " ".join(f"d{bit}" for bit in reversed(BITS))
    out = [
        "* " + "-" * 75,
        "* macro.sp  the whole macro in transistors, its supply and its loads",
        "* " + "-" * 75,
        "* Included by the macro run after the levels and the stimulus. Generated",
        "* by benches/gen_macro.py; edit the generator, not this file.",
        "",
        "* KLU, the sparse solver, as this ngspice build does by default. Device",
        "* bypass skips a transistor whose terminals did not move since its last",
        "* evaluation; with the step guard it left the codes, errors, split, access",
        "* and power of a whole run at tt as they were, and took 18 % off the CPU",
        "* time of a 400 ns cut at sf_hot.",
        ".option klu bypass=1",
        "",
        "* supply, moved only by the recalibration run",
        "Vdd vdd 0 PWL(0 {vdd} {supply_at} {vdd} {supply_at + supply_ramp} {supply_to})",
        "",
        "* macro",
        f"Xmac clk rst_n ce we a3 a2 a1 a0 {d} {q} cal_done vdd 0 ratcol",
        "",
        "* Q loads, one flip-flop input and 10 fF of wire each",
    ]
    for bit in BITS:
        out += [f"Xld{bit} 0 q{bit} 0 0 vdd vdd ld{bit} sky130_fd_sc_hd__dfxtp_1", f"Cq{bit} q{bit} 0 10f"]
    out += ["", "* nodes the measurements read"] + saved_nodes()
    (HERE / "macro.sp").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()

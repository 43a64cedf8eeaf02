#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# timer.py  types out the sense-enable timer and wordline reset
# ---------------------------------------------------------------------------
import schgen

CHAIN = 6
TAIL = 4


def build(s):
    s.ports_from("TRIG SAEN", "in")
    s.ports_from("SAE WLOFF", "out")
    s.ports_from("VDD VSS")

    # delay chain, started in every active cycle
    node = "TRIG"
    for stage in range(CHAIN):
        out = "TAP" if stage == CHAIN - 1 else f"C{stage + 1}"
        s.pmos(f"MPC{stage}", out, node, "VDD", 0.84, 0.25, "longer channel sets 50 ps a stage at tt")
        s.nmos(f"MNC{stage}", out, node, "VSS", 0.42, 0.25, "longer channel, NMOS fall tracks the cell")
        node = out

    # SAE gate and driver, reads and calibration only
    s.pmos("MPG1", "SAEB", "TAP", "VDD", 0.84, 0.15, "NAND with SAEN")
    s.pmos("MPG2", "SAEB", "SAEN", "VDD", 0.84, 0.15, "NAND with SAEN")
    s.nmos("MNG1", "SAEB", "TAP", "NG", 1.0, 0.15, "NAND stack")
    s.nmos("MNG2", "NG", "SAEN", "VSS", 1.0, 0.15, "NAND stack")
    s.pmos("MPD1", "SAEC", "SAEB", "VDD", 0.84, 0.15, "predriver, fanout 3")
    s.nmos("MND1", "SAEC", "SAEB", "VSS", 0.42, 0.15, "predriver, fanout 3")
    s.pmos("MPD2", "SAEM", "SAEC", "VDD", 2.0, 0.15, "predriver, fanout 3")
    s.nmos("MND2", "SAEM", "SAEC", "VSS", 1.0, 0.15, "predriver, fanout 3")
    s.pmos("MPD3", "SAE", "SAEM", "VDD", 6.0, 0.15, "16 amplifier tails and 80 fF of wire in 0.15 ns")
    s.nmos("MND3", "SAE", "SAEM", "VSS", 3.0, 0.15, "releases the latches before precharge")

    # wordline reset, after the amplifiers have fired
    node = "TAP"
    for stage in range(TAIL):
        out = "WLOFF" if stage == TAIL - 1 else f"W{stage + 1}"
        wide = stage == TAIL - 1
        s.pmos(f"MPW{stage}", out, node, "VDD", 1.0 if wide else 0.84, 0.15 if wide else 0.5,
               "drives the WLEN gate" if wide else "long channel, wordline held past SAE")
        s.nmos(f"MNW{stage}", out, node, "VSS", 0.42, 0.15 if wide else 0.5,
               "drives the WLEN gate" if wide else "long channel, wordline held past SAE")
        node = out


if __name__ == "__main__":
    schgen.main(build)

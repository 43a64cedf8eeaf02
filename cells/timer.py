#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# timer.py  types out the sense-enable timer and wordline reset
# ---------------------------------------------------------------------------
import schgen

CHAIN = 6
TAIL = 3                        # odd, so the tail ends falling into the reset NAND


def build(s):
    s.ports_from("TRIG SAEN", "in")
    s.ports_from("SAE WLOFF", "out")
    s.ports_from("VDD VSS")

    # SAE gate and driver, reads and calibration only. The gate's NMOS stack
    # is the sense delay: it falls with the cell's pass gate and pull-down.
    s.pmos("MPG1", "SAEB", "TRIG", "VDD", 0.84, 0.15, "NAND with SAEN")
    s.pmos("MPG2", "SAEB", "SAEN", "VDD", 0.84, 0.15, "NAND with SAEN")
    s.nmos("MNG1", "SAEB", "TRIG", "NG", 0.42, 0.15, "minimum stack, SAE at about 150 mV of split (ss_cold, fs_cold)")
    s.nmos("MNG2", "NG", "SAEN", "VSS", 0.42, 0.15, "minimum stack, SAE at about 150 mV of split (ss_cold, fs_cold)")
    s.pmos("MPD1", "SAEC", "SAEB", "VDD", 0.84, 0.15, "predriver, fanout 3")
    s.nmos("MND1", "SAEC", "SAEB", "VSS", 0.42, 0.15, "predriver, fanout 3")
    s.pmos("MPD2", "SAEM", "SAEC", "VDD", 2.0, 0.15, "predriver, fanout 3")
    s.nmos("MND2", "SAEM", "SAEC", "VSS", 1.0, 0.15, "predriver, fanout 3")
    s.pmos("MPD3", "SAE", "SAEM", "VDD", 6.0, 0.15, "16 amplifier tails and 80 fF of wire in 0.15 ns")
    s.nmos("MND3", "SAE", "SAEM", "VSS", 3.0, 0.15, "releases the latches before precharge")

    # write pulse, started in every active cycle
    node = "TRIG"
    for stage in range(CHAIN):
        out = f"C{stage + 1}"
        s.pmos(f"MPC{stage}", out, node, "VDD", 0.84, 0.25, "longer channel, 50 ps a stage at tt")
        s.nmos(f"MNC{stage}", out, node, "VSS", 0.42, 0.25, "longer channel, NMOS fall tracks the write")
        node = out
    for stage in range(TAIL):
        out = "NTL" if stage == TAIL - 1 else f"W{stage + 1}"
        s.pmos(f"MPW{stage}", out, node, "VDD", 0.84, 0.5, "long channel, wordline held for a write")
        s.nmos(f"MNW{stage}", out, node, "VSS", 0.42, 0.5, "long channel, wordline held for a write")
        node = out

    # wordline reset, by the SAE gate in a read and by the tail in a write
    s.pmos("MPR1", "WLOFF", "SAEB", "VDD", 0.42, 0.15, "ends a read's wordline one stage after the SAE gate")
    s.pmos("MPR2", "WLOFF", "NTL", "VDD", 0.84, 0.15, "ends a write's wordline")
    s.nmos("MNR1", "WLOFF", "SAEB", "NR", 0.42, 0.15, "minimum, light load on the SAE gate")
    s.nmos("MNR2", "NR", "NTL", "VSS", 0.84, 0.15, "NAND stack")


if __name__ == "__main__":
    schgen.main(build)

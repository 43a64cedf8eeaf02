#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wldrv.py  types out one row of the static NAND decoder
# ---------------------------------------------------------------------------
import schgen


def build(s):
    s.ports_from("AP2 AP1 AP0 WLEN WL VDD VSS")

    # NAND4, WLEN nearest the output
    s.pmos("MP1", "WLB", "AP2", "VDD", 0.42, 0.15, "minimum, only one input falls at a time")
    s.pmos("MP2", "WLB", "AP1", "VDD", 0.42, 0.15, "minimum, only one input falls at a time")
    s.pmos("MP3", "WLB", "AP0", "VDD", 0.42, 0.15, "minimum, only one input falls at a time")
    s.pmos("MP4", "WLB", "WLEN", "VDD", 0.84, 0.15, "ends the wordline fast on WLEN")
    s.nmos("MN4", "WLB", "WLEN", "N3", 2.0, 0.15, "stack of four, late input on top")
    s.nmos("MN3", "N3", "AP0", "N2", 2.0, 0.15, "stack of four")
    s.nmos("MN2", "N2", "AP1", "N1", 2.0, 0.15, "stack of four")
    s.nmos("MN1", "N1", "AP2", "VSS", 2.0, 0.15, "stack of four")

    # wordline driver
    s.pmos("MP5", "WL", "WLB", "VDD", 3.0, 0.15, "drives 32 pass gates and 40 fF of wire in 0.25 ns")
    s.nmos("MN5", "WL", "WLB", "VSS", 1.5, 0.15, "pulls the wordline down before precharge returns")


if __name__ == "__main__":
    schgen.main(build)

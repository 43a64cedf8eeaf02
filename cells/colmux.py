#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# colmux.py  types out the 2:1 transmission-gate column mux
# ---------------------------------------------------------------------------
import schgen


def build(s):
    s.ports_from("BL0 BLB0 BL1 BLB1 SEL SEL_B DL DLB VDD VSS")

    # pair 0, selected with SEL low
    s.nmos("MN0", "BL0", "SEL_B", "DL", 1.0, 0.15, "passes the write low")
    s.pmos("MP0", "BL0", "SEL", "DL", 1.0, 0.15, "passes the read split near VDD")
    s.nmos("MN1", "BLB0", "SEL_B", "DLB", 1.0, 0.15, "passes the write low")
    s.pmos("MP1", "BLB0", "SEL", "DLB", 1.0, 0.15, "passes the read split near VDD")

    # pair 1, selected with SEL high
    s.nmos("MN2", "BL1", "SEL", "DL", 1.0, 0.15, "passes the write low")
    s.pmos("MP2", "BL1", "SEL_B", "DL", 1.0, 0.15, "passes the read split near VDD")
    s.nmos("MN3", "BLB1", "SEL", "DLB", 1.0, 0.15, "passes the write low")
    s.pmos("MP3", "BLB1", "SEL_B", "DLB", 1.0, 0.15, "passes the read split near VDD")


if __name__ == "__main__":
    schgen.main(build)

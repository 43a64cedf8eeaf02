#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wrdrv.py  types out the NMOS write driver
# ---------------------------------------------------------------------------
import schgen


def build(s):
    s.ports_from("DL DLB D DB WREN VSS")

    # DL falls for D = 0
    s.nmos("MN1", "DL", "DB", "NL", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")
    s.nmos("MN2", "NL", "WREN", "VSS", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")

    # DLB falls for D = 1
    s.nmos("MN3", "DLB", "D", "NR", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")
    s.nmos("MN4", "NR", "WREN", "VSS", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")


if __name__ == "__main__":
    schgen.main(build)

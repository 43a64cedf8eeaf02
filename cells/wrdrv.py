#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wrdrv.py  types out the NMOS write driver
# ---------------------------------------------------------------------------
import schgen


def build(s):
    s.ports_from("DL DLB D DB WREN VSS")

    # The enable device sits on the data line and the data device below it.
    # WREN is low through reads and calibration, so each data line sees the
    # same off drain whatever D is, and the data devices' nodes stay off the
    # sense amplifier's inputs.

    # DL falls for D = 0
    s.nmos("MN1", "DL", "WREN", "NL", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")
    s.nmos("MN2", "NL", "DB", "VSS", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")

    # DLB falls for D = 1
    s.nmos("MN3", "DLB", "WREN", "NR", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")
    s.nmos("MN4", "NR", "D", "VSS", 2.0, 0.15, "stack of two, flips the cell through the mux at fs_cold")


if __name__ == "__main__":
    schgen.main(build)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bitcell.py  types out the 6T bitcell schematic
# ---------------------------------------------------------------------------
import schgen


def build(s):
    s.ports_from("BL BLB WL VDD VSS")

    # storage inverters
    s.nmos("MN1", "QT", "QC", "VSS", 0.84, 0.15, "pull-down 2x pass gate, read stability")
    s.nmos("MN2", "QC", "QT", "VSS", 0.84, 0.15, "pull-down 2x pass gate, read stability")
    s.pmos("MP1", "QT", "QC", "VDD", 0.42, 0.15, "minimum pull-up, writability at fs_cold")
    s.pmos("MP2", "QC", "QT", "VDD", 0.42, 0.15, "minimum pull-up, writability at fs_cold")

    # access
    s.nmos("MA1", "BL", "WL", "QT", 0.42, 0.15, "minimum pass gate sets the read current")
    s.nmos("MA2", "BLB", "WL", "QC", 0.42, 0.15, "minimum pass gate sets the read current")


if __name__ == "__main__":
    schgen.main(build)

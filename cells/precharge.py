#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# precharge.py  types out the bitline precharge and equalizer
# ---------------------------------------------------------------------------
import schgen


def build(s):
    s.ports_from("BL BLB PCH_B VDD")

    s.pmos("MP1", "BL", "PCH_B", "VDD", 1.0, 0.15, "restores 100 fF from a full write in 2 ns at ss")
    s.pmos("MP2", "BLB", "PCH_B", "VDD", 1.0, 0.15, "restores 100 fF from a full write in 2 ns at ss")
    s.pmos("MP3", "BL", "PCH_B", "BLB", 0.84, 0.15, "equalizer, cancels pull-up mismatch")


if __name__ == "__main__":
    schgen.main(build)

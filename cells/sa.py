# ---------------------------------------------------------------------------
# sa.py  strong-arm latch sense amplifier with offset trim
# ---------------------------------------------------------------------------
from schgen import main

# sizes (um)
L_MIN = 0.15
W_TAIL = 3.0
W_INPUT = 8.0
W_LATCH_N = 1.5
W_LATCH_P = 1.0
W_RESET = 0.5
W_HOLD = 4.0
L_HOLD = 1.0
W_UNIT = 0.42
L_UNIT = 0.6
W_DRIVE_P_UNIT = 0.5
W_DRIVE_N = 0.42


def drive_p_width(units):
    return max(W_DRIVE_N, W_DRIVE_P_UNIT * units)


def drive_p_fingers(units):
    return max(1, int(drive_p_width(units)))


def build(sch):
    sch.ports_from("DL DLB SAE", "in")
    sch.ports_from("OUTP OUTN", "out")
    sch.ports_from("T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 CAL", "in")
    sch.ports_from("VDD VSS")

    # tail and input pair
    sch.nmos("M_TAIL", "TAIL", "SAE", "VSS", W_TAIL, L_MIN, "tail, regenerates in 0.35 ns at ss", nf=2)
    sch.nmos("M_INA", "XA", "DL", "TAIL", W_INPUT, L_MIN, "input pair, untrimmed 3-sigma under 40 mV", nf=4)
    sch.nmos("M_INB", "XB", "DLB", "TAIL", W_INPUT, L_MIN, "input pair, untrimmed 3-sigma under 40 mV", nf=4)

    # cross-coupled latch
    sch.nmos("M_LNA", "OUTN", "OUTP", "XA", W_LATCH_N, L_MIN, "latch NMOS, regeneration gain")
    sch.nmos("M_LNB", "OUTP", "OUTN", "XB", W_LATCH_N, L_MIN, "latch NMOS, regeneration gain")
    sch.pmos("M_LPA", "OUTN", "OUTP", "VDD", W_LATCH_P, L_MIN, "latch PMOS, restores the high side")
    sch.pmos("M_LPB", "OUTP", "OUTN", "VDD", W_LATCH_P, L_MIN, "latch PMOS, restores the high side")

    # reset while SAE is low
    for name, node in (("M_RON", "OUTN"), ("M_ROP", "OUTP"), ("M_RXA", "XA"), ("M_RXB", "XB")):
        sch.pmos(name, node, "SAE", "VDD", W_RESET, L_MIN, "reset, settles within half a cycle")

    # Capacitance on the internal nodes. A conducting finger draws its channel
    # charge partly from the internal node as the tail falls, which opposes its
    # current; these keep that charge small beside the current.
    sch.nmos("M_HOLDA", "VSS", "XA", "VSS", W_HOLD, L_HOLD, "gate capacitor, trim stays current-led at sf_hot")
    sch.nmos("M_HOLDB", "VSS", "XB", "VSS", W_HOLD, L_HOLD, "gate capacitor, trim stays current-led at sf_hot")

    # trim fingers, 2^k units per group
    for k in range(5):
        units = 2 ** k
        sch.nmos(f"M_TA{k}", "XA", f"GA{k}", "TAIL", W_UNIT * units, L_UNIT,
                 f"{units} trim units, step about 4 mV at tt", nf=units)
        sch.nmos(f"M_TB{k}", "XB", f"GB{k}", "TAIL", W_UNIT * units, L_UNIT,
                 f"{units} trim units, step about 4 mV at tt", nf=units)

    # Local finger drivers. The tail's swing couples into the gates of the
    # conducting groups, and a shared trim line sags most where the group is
    # largest, which breaks the binary weights. Each group gets its own driver
    # sized with it: side A inverts TB, side B inverts T.
    for k in range(5):
        units = 2 ** k
        width, fingers = drive_p_width(units), drive_p_fingers(units)
        sch.pmos(f"M_DPA{k}", f"GA{k}", f"TB{k}", "VDD", width, L_MIN,
                 f"holds {units}-unit gates high against the tail", nf=fingers)
        sch.nmos(f"M_DNA{k}", f"GA{k}", f"TB{k}", "VSS", W_DRIVE_N, L_MIN, "holds off gates low")
        sch.pmos(f"M_DPB{k}", f"GB{k}", f"T{k}", "VDD", width, L_MIN,
                 f"holds {units}-unit gates high against the tail", nf=fingers)
        sch.nmos(f"M_DNB{k}", f"GB{k}", f"T{k}", "VSS", W_DRIVE_N, L_MIN, "holds off gates low")

    # The half-step finger sits on side B because the search keeps the last code
    # that decides Q = 0, so the residual would otherwise lie one step on one side.
    sch.pmos("M_CP1", "CALB", "CAL", "VDD", W_DRIVE_N, L_MIN, "minimum, drives one inverter")
    sch.nmos("M_CN1", "CALB", "CAL", "VSS", W_DRIVE_N, L_MIN, "minimum, drives one inverter")
    sch.pmos("M_CP2", "GC", "CALB", "VDD", drive_p_width(1), L_MIN, "holds one unit gate high against the tail")
    sch.nmos("M_CN2", "GC", "CALB", "VSS", W_DRIVE_N, L_MIN, "holds off gate low")
    sch.nmos("M_CAL", "XB", "GC", "TAIL", W_UNIT, L_UNIT, "one trim unit, rounds the search")


if __name__ == "__main__":
    main(build)

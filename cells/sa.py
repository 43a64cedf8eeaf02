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


# Drawing: side A left of x = 0 with gates outward, side B mirrored on the
# right. Rows from the top: latch PMOS, latch NMOS, input pair and trim
# fingers, tail, finger drivers.
ROW_P = -300
ROW_N = -160
ROW_IN = 0
ROW_TAIL = 200
ROW_DRIVE_P = 330
ROW_DRIVE_N = 470
OUT_Y = -230
X_BUS = -80
TAIL_BUS = 80
CORE_X = 120
RESET_X = 280
HOLD_X = 440
FINGER_X = 600
FINGER_PITCH = 150


# netlist order of the first cut, which the mismatch samples follow
DEVICE_ORDER = ("M_TAIL M_INA M_INB M_LNA M_LNB M_LPA M_LPB M_RON M_ROP M_RXA M_RXB M_HOLDA M_HOLDB "
                "M_TA0 M_TB0 M_TA1 M_TB1 M_TA2 M_TB2 M_TA3 M_TB3 M_TA4 M_TB4 "
                "M_DPA0 M_DNA0 M_DPB0 M_DNB0 M_DPA1 M_DNA1 M_DPB1 M_DNB1 M_DPA2 M_DNA2 M_DPB2 M_DNB2 "
                "M_DPA3 M_DNA3 M_DPB3 M_DNB3 M_DPA4 M_DNA4 M_DPB4 M_DNB4 M_CP1 M_CN1 M_CP2 M_CN2 M_CAL").split()


def build(sch):
    sch.port_x = -1500
    sch.device_order = DEVICE_ORDER
    sch.wired.update({"OUTP", "OUTN", "XA", "XB", "TAIL"})
    sch.ports_from("DL DLB SAE", "in")
    sch.ports_from("OUTP OUTN", "out")
    sch.ports_from("T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 CAL", "in")
    sch.ports_from("VDD VSS")

    # tail
    tail = sch.nmos("M_TAIL", "TAIL", "SAE", "VSS", W_TAIL, L_MIN, "tail, regenerates in 0.35 ns at ss", nf=2,
                    at=(-20, ROW_TAIL))
    sch.wire("TAIL", tail["D"], (0, TAIL_BUS))
    sch.net_label("TAIL", 0, TAIL_BUS + 40, 1)
    sch.wire("TAIL", (0, TAIL_BUS), (0, TAIL_BUS + 40))

    tail_drops = [0]
    for side, sign in (("A", -1), ("B", 1)):
        flip = sign > 0
        x_node, out_own, out_other = ("XA", "OUTN", "OUTP") if side == "A" else ("XB", "OUTP", "OUTN")
        data = "DL" if side == "A" else "DLB"
        core = sign * (CORE_X - 20)

        # input device
        device = sch.nmos(f"M_IN{side}", x_node, data, "TAIL", W_INPUT, L_MIN,
                          "input pair, untrimmed 3-sigma under 40 mV", nf=4, at=(sign * CORE_X, ROW_IN), flip=flip)
        sch.wire(x_node, device["D"], (core, X_BUS))
        sch.wire("TAIL", device["S"], (core, TAIL_BUS))
        tail_drops.append(core)

        # cross-coupled latch
        latch_n = sch.nmos(f"M_LN{side}", out_own, out_other, x_node, W_LATCH_N, L_MIN,
                           "latch NMOS, regeneration gain", at=(sign * CORE_X, ROW_N), flip=flip)
        latch_p = sch.pmos(f"M_LP{side}", out_own, out_other, "VDD", W_LATCH_P, L_MIN,
                           "latch PMOS, restores the high side", at=(sign * CORE_X, ROW_P), flip=flip)
        sch.net_label(out_other, *latch_n["G"], int(flip))
        sch.net_label(out_other, *latch_p["G"], int(flip))
        sch.wire(x_node, latch_n["S"], (core, X_BUS))
        sch.wire(out_own, latch_p["D"], (core, OUT_Y), latch_n["D"])

        # reset while SAE is low
        reset_out = sch.pmos(f"M_RO{'N' if side == 'A' else 'P'}", out_own, "SAE", "VDD", W_RESET, L_MIN,
                             "reset, settles within half a cycle", at=(sign * RESET_X, ROW_P), flip=flip)
        reset_x = sch.pmos(f"M_RX{side}", x_node, "SAE", "VDD", W_RESET, L_MIN,
                           "reset, settles within half a cycle", at=(sign * RESET_X, ROW_N), flip=flip)
        reset_column = sign * (RESET_X - 20)
        sch.wire(out_own, reset_out["D"], (reset_column, OUT_Y), (core, OUT_Y))
        sch.wire(out_own, (reset_column, OUT_Y), (sign * (HOLD_X + 60), OUT_Y))
        sch.net_label(out_own, sign * (HOLD_X + 60), OUT_Y, int(flip))
        sch.wire(x_node, reset_x["D"], (reset_column, X_BUS))

        # Capacitance on the internal nodes. A conducting finger draws its
        # channel charge partly from the internal node as the tail falls,
        # which opposes its current; these keep that charge small beside it.
        hold = sch.nmos(f"M_HOLD{side}", "VSS", x_node, "VSS", W_HOLD, L_HOLD,
                        "gate capacitor, trim stays current-led at sf_hot", at=(sign * HOLD_X, ROW_N), flip=not flip)
        sch.wire(x_node, hold["G"], (hold["G"][0], X_BUS))

        # trim fingers, 2^k units per group, and their local drivers. The
        # tail's swing couples into the gates of the conducting groups, and a
        # shared trim line sags most where the group is largest, which breaks
        # the binary weights. Each group gets its own driver sized with it:
        # side A inverts TB, side B inverts T.
        drops = [core, reset_column, hold["G"][0]]
        for k in range(5):
            units = 2 ** k
            x = sign * (FINGER_X + k * FINGER_PITCH)
            gate, line = f"G{side}{k}", (f"TB{k}" if side == "A" else f"T{k}")
            finger = sch.nmos(f"M_T{side}{k}", x_node, gate, "TAIL", W_UNIT * units, L_UNIT,
                              f"{units} trim units, step about 4 mV at tt", nf=units, at=(x, ROW_IN), flip=flip)
            sch.wire(x_node, finger["D"], (finger["D"][0], X_BUS))
            sch.wire("TAIL", finger["S"], (finger["S"][0], TAIL_BUS))
            drops.append(finger["D"][0])
            tail_drops.append(finger["S"][0])
            width, fingers = drive_p_width(units), drive_p_fingers(units)
            sch.pmos(f"M_DP{side}{k}", gate, line, "VDD", width, L_MIN,
                     f"holds {units}-unit gates high against the tail", nf=fingers, at=(x, ROW_DRIVE_P), flip=flip)
            sch.nmos(f"M_DN{side}{k}", gate, line, "VSS", W_DRIVE_N, L_MIN, "holds off gates low",
                     at=(x, ROW_DRIVE_N), flip=flip)

        # The half-step finger sits on side B because the search keeps the
        # last code that decides Q = 0, so the residual would otherwise lie
        # one step on one side.
        if side == "B":
            x = FINGER_X + 5 * FINGER_PITCH
            extra = sch.nmos("M_CAL", "XB", "GC", "TAIL", W_UNIT, L_UNIT, "one trim unit, rounds the search",
                             at=(x, ROW_IN), flip=True)
            sch.wire("XB", extra["D"], (extra["D"][0], X_BUS))
            sch.wire("TAIL", extra["S"], (extra["S"][0], TAIL_BUS))
            drops.append(extra["D"][0])
            tail_drops.append(extra["S"][0])
            sch.pmos("M_CP1", "CALB", "CAL", "VDD", W_DRIVE_N, L_MIN, "minimum, drives one inverter",
                     at=(x + FINGER_PITCH, ROW_DRIVE_P), flip=True)
            sch.nmos("M_CN1", "CALB", "CAL", "VSS", W_DRIVE_N, L_MIN, "minimum, drives one inverter",
                     at=(x + FINGER_PITCH, ROW_DRIVE_N), flip=True)
            sch.pmos("M_CP2", "GC", "CALB", "VDD", drive_p_width(1), L_MIN,
                     "holds one unit gate high against the tail", at=(x, ROW_DRIVE_P), flip=True)
            sch.nmos("M_CN2", "GC", "CALB", "VSS", W_DRIVE_N, L_MIN, "holds off gate low",
                     at=(x, ROW_DRIVE_N), flip=True)

        drops = sorted(set(drops), key=abs)
        sch.wire(x_node, *[(x, X_BUS) for x in drops])
        sch.net_label(x_node, drops[-1], X_BUS, int(flip))

    tail_drops = sorted(set(tail_drops))
    sch.wire("TAIL", *[(x, TAIL_BUS) for x in tail_drops])

    sch.text("side A: DL, XA, OUTN", -700, -420)
    sch.text("side B: DLB, XB, OUTP", 450, -420)


if __name__ == "__main__":
    main(build)

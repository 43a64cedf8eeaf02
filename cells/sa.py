# ---------------------------------------------------------------------------
# sa.py  strong-arm latch sense amplifier with offset trim
# ---------------------------------------------------------------------------
from schgen import main

# sizes (um)
L_MIN = 0.15
W_TAIL = 4.0
W_INPUT = 4.0
W_LATCH_N = 1.0
W_LATCH_P = 1.0
W_RESET = 0.5
W_UNIT = 0.42
L_UNIT = 4.0


def build(sch):
    sch.ports_from("DL DLB SAE", "in")
    sch.ports_from("OUTP OUTN", "out")
    sch.ports_from("T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 CAL", "in")
    sch.ports_from("VDD VSS")

    # tail and input pair
    sch.nmos("M_TAIL", "TAIL", "SAE", "VSS", W_TAIL, L_MIN, "tail, strong for fast integration", nf=2)
    sch.nmos("M_INA", "XA", "DL", "TAIL", W_INPUT, L_MIN, "input pair, area for untrimmed offset", nf=2)
    sch.nmos("M_INB", "XB", "DLB", "TAIL", W_INPUT, L_MIN, "input pair, area for untrimmed offset", nf=2)

    # cross-coupled latch
    sch.nmos("M_LNA", "OUTN", "OUTP", "XA", W_LATCH_N, L_MIN, "latch NMOS, regeneration gain")
    sch.nmos("M_LNB", "OUTP", "OUTN", "XB", W_LATCH_N, L_MIN, "latch NMOS, regeneration gain")
    sch.pmos("M_LPA", "OUTN", "OUTP", "VDD", W_LATCH_P, L_MIN, "latch PMOS, restores the high side")
    sch.pmos("M_LPB", "OUTP", "OUTN", "VDD", W_LATCH_P, L_MIN, "latch PMOS, restores the high side")

    # reset while SAE is low
    for name, node in (("M_RON", "OUTN"), ("M_ROP", "OUTP"), ("M_RXA", "XA"), ("M_RXB", "XB")):
        sch.pmos(name, node, "SAE", "VDD", W_RESET, L_MIN, "reset, settles within half a cycle")

    # trim fingers, 2^k long units per group
    for k in range(5):
        units = 2 ** k
        sch.nmos(f"M_TA{k}", "XA", f"T{k}", "TAIL", W_UNIT * units, L_UNIT,
                 f"{units} trim units, weak long for a 2.8 mV step", nf=units)
        sch.nmos(f"M_TB{k}", "XB", f"TB{k}", "TAIL", W_UNIT * units, L_UNIT,
                 f"{units} trim units, weak long for a 2.8 mV step", nf=units)

    # The half-step finger sits on side B because the search keeps the last code
    # that decides Q = 0, so the residual would otherwise lie one step on one side.
    sch.nmos("M_CAL", "XB", "CAL", "TAIL", W_UNIT, L_UNIT, "one trim unit, rounds the search")


if __name__ == "__main__":
    main(build)

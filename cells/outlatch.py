# ---------------------------------------------------------------------------
# outlatch.py  SR latch and Q driver behind the sense amplifier
# ---------------------------------------------------------------------------
from schgen import main

# sizes (um)
L_MIN = 0.15
W_INPUT_P = 1.0
W_INPUT_N = 0.42
W_SET = 1.0
W_HOLD_P = 0.42
W_HOLD_N = 0.42
W_DRIVE_P = 2.0
W_DRIVE_N = 1.0


def build(sch):
    sch.ports_from("OUTP OUTN", "in")
    sch.port("Q", "out")
    sch.ports_from("VDD VSS")

    # Input inverters. The amplifier sees two identical gates whose outputs are
    # both low before SAE, so its load does not depend on the stored Q. A NAND
    # latch on OUTP and OUTN shifted the offset by about 1.3 mV with Q.
    sch.pmos("M_IPN", "SET", "OUTN", "VDD", W_INPUT_P, L_MIN, "isolates OUTN, fast rise of SET")
    sch.nmos("M_INN", "SET", "OUTN", "VSS", W_INPUT_N, L_MIN, "isolates OUTN, minimum load")
    sch.pmos("M_IPP", "RESET", "OUTP", "VDD", W_INPUT_P, L_MIN, "isolates OUTP, fast rise of RESET")
    sch.nmos("M_INP", "RESET", "OUTP", "VSS", W_INPUT_N, L_MIN, "isolates OUTP, minimum load")

    # set and reset pull-downs
    sch.nmos("M_SET", "QBL", "SET", "VSS", W_SET, L_MIN, "overrides the hold PMOS, Q rises")
    sch.nmos("M_RESET", "QL", "RESET", "VSS", W_SET, L_MIN, "overrides the hold PMOS, Q falls")

    # holding pair
    sch.pmos("M_HPL", "QL", "QBL", "VDD", W_HOLD_P, L_MIN, "weak hold, loses to the pull-down")
    sch.nmos("M_HNL", "QL", "QBL", "VSS", W_HOLD_N, L_MIN, "weak hold")
    sch.pmos("M_HPB", "QBL", "QL", "VDD", W_HOLD_P, L_MIN, "weak hold, loses to the pull-down")
    sch.nmos("M_HNB", "QBL", "QL", "VSS", W_HOLD_N, L_MIN, "weak hold")

    # Q driver
    sch.pmos("M_QP", "Q", "QBL", "VDD", W_DRIVE_P, L_MIN, "drives a flip-flop input and 10 fF of wire")
    sch.nmos("M_QN", "Q", "QBL", "VSS", W_DRIVE_N, L_MIN, "drives a flip-flop input and 10 fF of wire")


if __name__ == "__main__":
    main(build)

# ---------------------------------------------------------------------------
# outlatch.py  NAND SR latch and Q driver behind the sense amplifier
# ---------------------------------------------------------------------------
from schgen import main

# sizes (um)
L_MIN = 0.15
W_NAND_P = 1.0
W_NAND_N = 1.0
W_DRIVE_P = 2.0
W_DRIVE_N = 1.0


def build(sch):
    sch.ports_from("OUTP OUTN", "in")
    sch.port("Q", "out")
    sch.ports_from("VDD VSS")

    # set side, OUTN low raises QL
    sch.pmos("M_SP", "QL", "OUTN", "VDD", W_NAND_P, L_MIN, "set pull-up, first stage of Q rising")
    sch.pmos("M_SPH", "QL", "QBL", "VDD", W_NAND_P, L_MIN, "hold pull-up")
    sch.nmos("M_SN", "QL", "QBL", "SN", W_NAND_N, L_MIN, "NAND stack, QBL gate on top for a fast reset")
    sch.nmos("M_SNH", "SN", "OUTN", "VSS", W_NAND_N, L_MIN, "NAND stack, clears QL on reset")

    # reset side, OUTP low raises QBL
    sch.pmos("M_RP", "QBL", "OUTP", "VDD", W_NAND_P, L_MIN, "reset pull-up, first stage of Q falling")
    sch.pmos("M_RPH", "QBL", "QL", "VDD", W_NAND_P, L_MIN, "hold pull-up")
    sch.nmos("M_RN", "QBL", "QL", "RN", W_NAND_N, L_MIN, "NAND stack, QL gate on top for a fast set")
    sch.nmos("M_RNH", "RN", "OUTP", "VSS", W_NAND_N, L_MIN, "NAND stack, clears QBL on set")

    # Q driver
    sch.pmos("M_QP", "Q", "QBL", "VDD", W_DRIVE_P, L_MIN, "drives a flip-flop input and 10 fF of wire")
    sch.nmos("M_QN", "Q", "QBL", "VSS", W_DRIVE_N, L_MIN, "drives a flip-flop input and 10 fF of wire")


if __name__ == "__main__":
    main(build)

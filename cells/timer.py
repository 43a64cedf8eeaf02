#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# timer.py  types out the sense-enable timer and wordline reset
# ---------------------------------------------------------------------------
import schgen

CHAIN = 6
TAIL = 3                        # odd, so the tail ends falling into the reset NAND

# Drawing: the SAE gate and its drivers on the top row, the write-pulse chain
# and the wordline reset below. A stage's NMOS sits under its PMOS; gate
# and output nets meet at the row's middle.
ROW_SAE    = 0
ROW_WRITE  = 480
DROP_N     = 160                 # PMOS to NMOS of one stage
DROP_STACK = 140                 # upper to lower NMOS of a NAND stack
MIDDLE     = 80                  # gate and output junctions below the PMOS
PITCH      = 280
GATE_X     = 0
DRIVER_X   = 800
CHAIN_X    = 0
RESET_X    = CHAIN_X + (CHAIN + TAIL) * PITCH + 100
TRIG_X     = -260
SAEB_TAP   = 660
SAEB_RUN   = ROW_WRITE - 80


def inverter(s, source, out, p, n):
    """Wire one stage; returns its input and output junctions."""
    gate_x, middle = p["G"][0] - 40, p["G"][1] + MIDDLE
    s.wire(source, p["G"], (gate_x, p["G"][1]), (gate_x, middle))
    s.wire(source, (gate_x, middle), (gate_x, n["G"][1]), n["G"])
    s.wire(out, p["D"], (p["D"][0], middle), n["D"])
    return (gate_x, middle), (p["D"][0], middle)


def nand(s, inner, outer, out, stack, p_outer, p_inner, n_top, n_bottom):
    """Wire a NAND whose upper NMOS takes inner; returns the junctions.

    The outer input enters on the left and reaches the lower NMOS round
    the stack; the inner one drops from above between the two PMOS.
    """
    outer_x, inner_x = p_outer["G"][0] - 80, p_inner["G"][0] - 40
    middle = p_outer["G"][1] + MIDDLE
    s.wire(outer, p_outer["G"], (outer_x, p_outer["G"][1]), (outer_x, middle))
    s.wire(outer, (outer_x, middle), (outer_x, n_bottom["G"][1]), n_bottom["G"])
    s.wire(inner, p_inner["G"], (inner_x, p_inner["G"][1]))
    s.wire(inner, (inner_x, p_inner["G"][1]), (inner_x, n_top["G"][1]), n_top["G"])
    s.wire(out, p_outer["D"], (p_outer["D"][0], middle), (p_inner["D"][0], middle))
    s.wire(out, p_inner["D"], (p_inner["D"][0], middle))
    s.wire(out, (p_inner["D"][0], middle), n_top["D"])
    stack_x, stack_y = n_top["S"][0], n_top["S"][1] + 40
    s.wire(stack, n_top["S"], (stack_x, stack_y), n_bottom["D"])
    s.net_label(stack, stack_x, stack_y, 1)
    return {"outer": (outer_x, middle), "inner": (inner_x, p_inner["G"][1]), "out": (p_inner["D"][0], middle)}


# netlist order of the first cut, which the mismatch samples follow
DEVICE_ORDER = ("MPG1 MPG2 MNG1 MNG2 MPD1 MND1 MPD2 MND2 MPD3 MND3 MPC0 MNC0 MPC1 MNC1 MPC2 MNC2 MPC3 MNC3 "
                "MPC4 MNC4 MPC5 MNC5 MPW0 MNW0 MPW1 MNW1 MPW2 MNW2 MPR1 MPR2 MNR1 MNR2").split()


def build(s):
    s.port_x = -700
    s.device_order = DEVICE_ORDER
    s.wired.update({"TRIG", "SAEN", "SAEB", "NG", "SAEC", "SAEM", "SAE", "NR", "NTL", "WLOFF"})
    s.wired.update(f"C{stage + 1}" for stage in range(CHAIN))
    s.wired.update(f"W{stage + 1}" for stage in range(TAIL - 1))
    s.ports_from("TRIG SAEN", "in")
    s.ports_from("SAE WLOFF", "out")
    s.ports_from("VDD VSS")

    # SAE gate and driver, reads and calibration only. The gate's NMOS stack
    # is the sense delay: it falls with the cell's pass gate and pull-down.
    x, y = GATE_X, ROW_SAE
    mpg2 = s.pmos("MPG2", "SAEB", "SAEN", "VDD", 0.84, 0.15, "NAND with SAEN", at=(x, y))
    mpg1 = s.pmos("MPG1", "SAEB", "TRIG", "VDD", 0.84, 0.15, "NAND with SAEN", at=(x + 240, y))
    mng1 = s.nmos("MNG1", "SAEB", "TRIG", "NG", 0.42, 0.15,
                  "minimum stack, SAE at about 150 mV of split (ss_cold, fs_cold)", at=(x + 240, y + DROP_N))
    mng2 = s.nmos("MNG2", "NG", "SAEN", "VSS", 0.42, 0.15,
                  "minimum stack, SAE at about 150 mV of split (ss_cold, fs_cold)",
                  at=(x + 240, y + DROP_N + DROP_STACK))
    gate = nand(s, "TRIG", "SAEN", "SAEB", "NG", mpg2, mpg1, mng1, mng2)

    x = DRIVER_X
    mpd1 = s.pmos("MPD1", "SAEC", "SAEB", "VDD", 0.84, 0.15, "predriver, fanout 3", at=(x, y))
    mnd1 = s.nmos("MND1", "SAEC", "SAEB", "VSS", 0.42, 0.15, "predriver, fanout 3", at=(x, y + DROP_N))
    x += PITCH
    mpd2 = s.pmos("MPD2", "SAEM", "SAEC", "VDD", 4.0, 0.15, "predriver, fanout 4", at=(x, y))
    mnd2 = s.nmos("MND2", "SAEM", "SAEC", "VSS", 2.0, 0.15, "predriver, fanout 4", at=(x, y + DROP_N))
    x += PITCH
    mpd3 = s.pmos("MPD3", "SAE", "SAEM", "VDD", 20.0, 0.15, "16 amplifiers' SAE gates and wire, 0.13 ns edge at ss_cold",
                  nf=4, at=(x, y))
    mnd3 = s.nmos("MND3", "SAE", "SAEM", "VSS", 6.0, 0.15, "releases the latches before precharge", nf=2,
                  at=(x, y + DROP_N))

    entry, saec = inverter(s, "SAEB", "SAEC", mpd1, mnd1)
    s.wire("SAEB", gate["out"], (SAEB_TAP, gate["out"][1]), entry)
    s.net_label("SAEB", *gate["out"], 1)
    entry, saem = inverter(s, "SAEC", "SAEM", mpd2, mnd2)
    s.wire("SAEC", saec, entry)
    s.net_label("SAEC", *saec, 1)
    entry, sae = inverter(s, "SAEM", "SAE", mpd3, mnd3)
    s.wire("SAEM", saem, entry)
    s.net_label("SAEM", *saem, 1)
    s.wire("SAE", sae, (sae[0] + 180, sae[1]))
    s.net_label("SAE", sae[0] + 180, sae[1], 1)

    # TRIG into the gate and the write chain
    s.wire("TRIG", (TRIG_X, y - 80), (gate["inner"][0], y - 80), gate["inner"])
    s.net_label("TRIG", TRIG_X, y - 80)
    s.wire("SAEN", (gate["outer"][0] - 60, gate["outer"][1]), gate["outer"])
    s.net_label("SAEN", gate["outer"][0] - 60, gate["outer"][1])

    # write pulse, started in every active cycle
    y = ROW_WRITE
    node, previous = "TRIG", (TRIG_X, ROW_SAE - 80)
    for stage in range(CHAIN):
        out = f"C{stage + 1}"
        x = CHAIN_X + stage * PITCH
        p = s.pmos(f"MPC{stage}", out, node, "VDD", 0.84, 0.25, "longer channel, 50 ps a stage at tt", at=(x, y))
        n = s.nmos(f"MNC{stage}", out, node, "VSS", 0.42, 0.25, "longer channel, NMOS fall tracks the write",
                   at=(x, y + DROP_N))
        entry, out_point = inverter(s, node, out, p, n)
        corner = [(previous[0], entry[1])] if stage == 0 else []
        s.wire(node, previous, *corner, entry)
        s.net_label(out, *out_point, 1)
        node, previous = out, out_point
    for stage in range(TAIL):
        out = "NTL" if stage == TAIL - 1 else f"W{stage + 1}"
        x = CHAIN_X + (CHAIN + stage) * PITCH
        p = s.pmos(f"MPW{stage}", out, node, "VDD", 0.84, 0.5, "long channel, wordline held for a write", at=(x, y))
        n = s.nmos(f"MNW{stage}", out, node, "VSS", 0.42, 0.5, "long channel, wordline held for a write",
                   at=(x, y + DROP_N))
        entry, out_point = inverter(s, node, out, p, n)
        s.wire(node, previous, entry)
        s.net_label(out, *out_point, 1)
        node, previous = out, out_point

    # wordline reset, by the SAE gate in a read and by the tail in a write
    x = RESET_X
    mpr2 = s.pmos("MPR2", "WLOFF", "NTL", "VDD", 0.84, 0.15, "ends a write's wordline", at=(x, y))
    mpr1 = s.pmos("MPR1", "WLOFF", "SAEB", "VDD", 0.42, 0.15, "ends a read's wordline one stage after the SAE gate",
                  at=(x + 240, y))
    mnr1 = s.nmos("MNR1", "WLOFF", "SAEB", "NR", 0.42, 0.15, "minimum, light load on the SAE gate",
                  at=(x + 240, y + DROP_N))
    mnr2 = s.nmos("MNR2", "NR", "NTL", "VSS", 0.84, 0.15, "NAND stack", at=(x + 240, y + DROP_N + DROP_STACK))
    reset = nand(s, "SAEB", "NTL", "WLOFF", "NR", mpr2, mpr1, mnr1, mnr2)
    s.wire("NTL", previous, reset["outer"])
    s.wire("SAEB", (SAEB_TAP, ROW_SAE + MIDDLE), (SAEB_TAP, SAEB_RUN), (reset["inner"][0], SAEB_RUN), reset["inner"])
    s.wire("WLOFF", reset["out"], (reset["out"][0] + 180, reset["out"][1]))
    s.net_label("WLOFF", reset["out"][0] + 180, reset["out"][1], 1)


if __name__ == "__main__":
    schgen.main(build)

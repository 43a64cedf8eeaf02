# ---------------------------------------------------------------------------
# short.py  control-path bench: circuit, sources and measures
# ---------------------------------------------------------------------------
from ratcol.stimulus import CLOCK_OHMS, PERIOD_NS, SOURCE_OHMS, number, pwl

ROWS         = 8
OTHER_BITS   = range(1, 16)
OTHER_CELLS  = 30                 # pass gates of the 15 other columns on a wordline
FIRST_RISE   = 5.0
LATE_CHANGE  = 3.0                # after the edge, with CLK high and the latches shut
CAL_RISE_NS  = 0.5                # after the edge of the write that reset interrupts
CAL_FALL_NS  = 5.3                # after the last calibration edge, as the logic would
TAIL_NS      = 1.0
INPUT_NETS   = ["ce", "we", "a3", "a2", "a1", "a0", "d0"]


# ---------------------------------------------------------------------------
# Operations
# ---------------------------------------------------------------------------
class Op:
    """One rising edge: what is sampled there and when each input moved to it."""

    def __init__(self, kind, address=0, data=0, expect=None, cal=False):
        self.kind = kind
        self.address = address
        self.data = data
        self.expect = expect
        self.cal = cal

    def levels(self):
        ce = int(self.kind in ("read", "write"))
        we = int(self.kind == "write")
        bits = {f"a{bit}": (self.address >> bit) & 1 for bit in range(4)}
        return {"ce": ce, "we": we, **bits, "d0": self.data}


def rise(index):
    return FIRST_RISE + index * PERIOD_NS


def short_sequence():
    """Words in both polarities, then a write that reset interrupts."""
    ops = [Op("idle")]
    ops += [Op("write", 5, 1), Op("write", 10, 0), Op("write", 3, 0)]
    ops += [Op("read", 5, 0, expect=1), Op("read", 10, 0, expect=0)]
    ops += [Op("write", 5, 0), Op("write", 10, 1)]
    ops += [Op("read", 10, 1, expect=1), Op("read", 5, 1, expect=0)]
    ops += [Op("write", 3, 1, cal=True), Op("cal", 3, 1, cal=True), Op("cal", 3, 1, cal=True)]
    ops += [Op("read", 3, 1, expect=1), Op("idle", 3, 1)]
    return ops


def default_change(index):
    """Inputs move at the hold limit after the previous edge or at the setup limit before their own."""
    if index % 2:
        return rise(index - 1) + 0.3
    return rise(index) - 1.0


def sources(ops, waves=None):
    """PWL sources through their source resistance, with CLK and the CAL buffer's input.

    waves maps a net to its own (start level, [(time, level)]), in place of
    the levels that ops give it.
    """
    waves = waves or {}
    tstop = rise(len(ops) - 1) + TAIL_NS
    out = []

    # clock
    clock = []
    for index in range(len(ops)):
        clock += [(rise(index), 1), (rise(index) + PERIOD_NS / 2, 0)]
    out += ["", "Vclk_src clk_src 0 PWL("] + pwl(0, [edge for edge in clock if edge[0] < tstop], tstop)
    out += ["+ )", f"Rclk_src clk_src clk {CLOCK_OHMS}"]

    # inputs
    for net in INPUT_NETS:
        if net in waves:
            start, changes = waves[net]
        else:
            values = [op.levels()[net] for op in ops]
            start, changes = values[0], []
            for index in range(1, len(ops)):
                if values[index] != values[index - 1]:
                    changes.append((default_change(index), values[index]))
        out += ["", f"V{net}_src {net}_src 0 PWL("] + pwl(start, sorted(changes), tstop)
        out += ["+ )", f"R{net}_src {net}_src {net} {SOURCE_OHMS}"]

    # calibration, as the logic drives it through its kit buffer
    cal = [index for index, op in enumerate(ops) if op.cal]
    changes = []
    if cal:
        changes = [(rise(cal[0]) + CAL_RISE_NS, 1), (rise(cal[-1]) + CAL_FALL_NS, 0)]
    out += ["", "Vcal_src cal_src 0 PWL("] + pwl(0, changes, tstop)
    out += ["+ )", f"Rcal_src cal_src cal_a {SOURCE_OHMS}"]
    return out, tstop


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------
def circuit():
    data = " ".join(["0"] * 15 + ["d0"])
    di = " ".join(f"di{bit}" for bit in reversed(range(16)))
    db = " ".join(f"db{bit}" for bit in reversed(range(16)))
    wl = " ".join(f"wl{row}" for row in reversed(range(ROWS)))
    out = [
        "", "* supply", "Vdd vdd 0 {vdd}",
        "", "* control, decoder, timer",
        f"Xctrl clk ce we a3 a2 a1 a0 {data} cal wloff wlr wlen trig saen pch_b wren sel sel_b "
        f"a3t a3c a2t a2c a1t a1c lclk {di} {db} vdd 0 ctrl",
        f"Xrow a3t a3c a2t a2c a1t a1c wlen {wl} vdd 0 rowdec",
        "Xtim trig saen sae wloff vdd 0 timer",
        "", "* calibration line from the logic's kit buffer, logic clock into its buffer",
        "Xbcal cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_4",
        "Xblclk lclk 0 0 vdd vdd lclk_a sky130_fd_sc_hd__buf_1",
        "", "* replica row, loaded like a wordline",
        "Xrepdrv vdd vdd vdd wlen wlr vdd 0 wldrv",
    ]
    out += [f"Xrep{k} 0 wlr 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42"
            for k in range(64)]
    out += ["", "* column of bit 0 at trim code 16, the search's start",
            f"Xcol {wl} pch_b sel sel_b di0 db0 wren sae vdd 0 0 0 0 cal q vdd 0 column"]
    out += ["", "* the other 15 slices on the same control lines. Their data lines stay at the",
            "* precharge level in reads, so code 20 (9 units of imbalance) decides them quickly.",
            ]
    for bit in OTHER_BITS:
        out.append(f"Xs{bit} bl{bit}_0 blb{bit}_0 bl{bit}_1 blb{bit}_1 pch_b sel sel_b di{bit} db{bit} "
                   f"wren sae vdd 0 vdd 0 0 cal q{bit} vdd 0 slice")
        out += [f"C{net}{bit}_{pair} {net}{bit}_{pair} 0 2f" for pair in (0, 1) for net in ("bl", "blb")]
        out.append(f"Cq{bit} q{bit} 0 10f")
    out += ["", "* pass gates of the other 15 columns on every wordline"]
    for row in range(ROWS):
        out += [f"Xwg{row}_{k} 0 wl{row} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 "
                "pd=1.42 ps=1.42" for k in range(OTHER_CELLS)]
    out += ["", "* output load, one flip-flop input and 10 fF of wire",
            "Xld 0 q 0 0 vdd vdd ld sky130_fd_sc_hd__dfxtp_1", "Cq q 0 10f"]
    out += ["", "* wire loads, as in the macro"]
    out += [f"Cwl{row} wl{row} 0 10f" for row in range(ROWS)]
    out += [f"C{net} {net} 0 12f" for net in ("sae", "pch_b", "sel", "sel_b", "wren")]
    return out


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def cell_node(address):
    row, pair = address >> 1, address & 1
    return f"xcol.xc{pair}_{row}.qt"


def measures(ops):
    """Control-block lines. Each measure has its own name, so a missing one stops the run."""
    out = ["meas tran vsup find v(vdd) at=1n", "let half = vsup / 2"]
    delays = {"clk_wlen": [], "wlen_wl": [], "wl_sae": [], "wlen_sae": [], "sae_wl_off": [], "clk_q": [], "wl_pch_overlap": []}
    splits, margins = [], []
    previous = None
    stored = {}
    for index, op in enumerate(ops):
        edge, end = rise(index), rise(index + 1)
        if op.kind not in ("read", "write"):
            continue
        row = op.address >> 1
        tag = f"_{index}"
        out += ["",
                f"meas tran tclk{tag} when v(clk)=$&half rise=1 td={number(edge - 0.5)}n",
                f"meas tran twlen{tag} when v(wlen)=$&half rise=1 td={number(edge)}n",
                f"meas tran twl{tag} when v(wl{row})=$&half rise=1 td={number(edge)}n",
                f"meas tran twlf{tag} when v(wl{row})=$&half fall=1 td={number(edge)}n",
                f"meas tran tpch{tag} when v(pch_b)=$&half fall=1 td={number(edge)}n"]
        delays["clk_wlen"].append(f"twlen{tag} - tclk{tag}")
        delays["wlen_wl"].append(f"twl{tag} - twlen{tag}")
        if not op.cal:
            delays["wl_pch_overlap"].append(f"twlf{tag} - tpch{tag}")
        if op.kind == "read":
            out += [f"meas tran tsae{tag} when v(sae)=$&half rise=1 td={number(edge)}n",
                    f"meas tran dl{tag} find v(xcol.xslice.dl) at=$&tsae{tag}",
                    f"meas tran dlb{tag} find v(xcol.xslice.dlb) at=$&tsae{tag}",
                    f"meas tran qend{tag} find v(q) at={number(end - 0.2)}n",
                    f"let wrong = wrong + (qend{tag} {'lt' if op.expect else 'gt'} half)"]
            delays["wl_sae"].append(f"tsae{tag} - twl{tag}")
            delays["wlen_sae"].append(f"tsae{tag} - twlen{tag}")
            delays["sae_wl_off"].append(f"twlf{tag} - tsae{tag}")
            splits.append(f"dl{tag} - dlb{tag}" if op.expect else f"dlb{tag} - dl{tag}")

            # Q moves only where the word read differs from the one before
            if previous is not None and previous != op.expect:
                out += [f"meas tran tq{tag} when v(q)=$&half cross=1 td={number(edge)}n",
                        f"let wrong = wrong + (tq{tag} gt {number(end)}e-9)"]
                delays["clk_q"].append(f"tq{tag} - tclk{tag}")
            previous = op.expect
        elif op.cal:
            previous = None
        if op.kind == "write" and not op.cal:
            cell = cell_node(op.address)
            out += [f"meas tran tcellend{tag} find v({cell}) at={number(end - 0.2)}n",
                    f"let wrong_writes = wrong_writes + (tcellend{tag} {'lt' if op.data else 'gt'} half)"]

            # write margin, where the cell must flip
            if stored.get(op.address, op.data) != op.data:
                out.append(f"meas tran tcell{tag} when v({cell})=$&half cross=1 td={number(edge)}n")
                margins.append(f"twlf{tag} - tcell{tag}")
            stored[op.address] = op.data
        if op.cal and op.kind == "write":
            out += [f"meas tran tcalcell{tag} find v({cell_node(op.address)}) at={number(end - 0.2)}n",
                    f"let cal_write_cell = tcalcell{tag} gt half",
                    f"let cal_overlap_ns = 1e9 * (twlf{tag} - tpch{tag})"]

    # worst of each figure
    out[2:2] = ["let wrong = 0", "let wrong_writes = 0"]
    out.append("")
    for name, terms in delays.items():
        out.append(f"let {name}_all = vector({len(terms)})")
        out += [f"let {name}_all[{k}] = {term}" for k, term in enumerate(terms)]
        out.append(f"let {name}_ns = 1e9 * vecmax({name}_all)")
    out.append(f"let split_all = vector({len(splits)})")
    out += [f"let split_all[{k}] = {term}" for k, term in enumerate(splits)]
    out.append("let split_min_mv = 1e3 * vecmin(split_all)")
    out.append(f"let margin_all = vector({len(margins)})")
    out += [f"let margin_all[{k}] = {term}" for k, term in enumerate(margins)]
    out.append("let write_margin_ns = 1e9 * vecmin(margin_all)")
    out.append("let read_errors = wrong")
    out.append("let write_errors = wrong_writes")
    return out


def figures(names):
    return ["", "print " + " ".join(names)]


SHORT_FIGURES = ["clk_wlen_ns", "wlen_wl_ns", "wl_sae_ns", "wlen_sae_ns", "sae_wl_off_ns", "split_min_mv", "clk_q_ns",
                 "wl_pch_overlap_ns", "write_margin_ns", "read_errors", "write_errors", "cal_write_cell", "cal_overlap_ns"]


LEVELS = ["netlist/column.sp", "netlist/rowdec.sp"]


def deck(title, ops, saved, control, includes=LEVELS, max_step_ps=50, notice=None, waves=None):
    stimulus, tstop = sources(ops, waves)
    rule = "* " + "-" * 75
    notice = notice or "* Generated by benches/gen_short.py from src/ratcol/short.py; edit those, not this file."
    out = [title, rule, notice, rule] + [f".include {path}" for path in includes]
    out += ["", "* KLU as in the macro benches", ".option klu"]
    out += stimulus + circuit()
    out += ["", ".save " + " ".join(f"v({node})" for node in saved)]
    out += ["", f".tran 10p {number(tstop)}n 0 {max_step_ps}p", ".control", "set num_threads=1", "run"]
    out += control + ["quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def short_deck():
    ops = short_sequence()
    saved = ["vdd", "clk", "wlen", "sae", "pch_b", "q", "xcol.xslice.dl", "xcol.xslice.dlb"]
    saved += [f"wl{row}" for row in range(ROWS)]
    saved += sorted({cell_node(op.address) for op in ops if op.kind == "write"})
    title = "* short control-path bench: ctrl, rowdec, timer and one column"
    return deck(title, ops, saved, measures(ops) + figures(SHORT_FIGURES))

# ---------------------------------------------------------------------------
# blocks.py  block simulations behind the model's parameters
# ---------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from ratcol import MeasureError
from ratcol.levels import FAILURE, SPICEINIT, level_copies
from ratcol.stimulus import CLOCK_OHMS, SOURCE_OHMS, number, pwl

LEVELS = ("slice", "rowdec")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")

# Control path: a read, a write and an idle cycle
# The read keeps the macro's 10 ns period for its timing; the write and idle
# cycles give only their energy and run at 5 ns to keep the deck short.
EDGES_NS    = (2.0, 12.0, 17.0)
PERIODS_NS  = (10.0, 5.0, 5.0)
TSTOP_NS    = 22.0
CYCLE_OPS   = ("read", "write", "idle")

# Columns: wordline enable, sense enable and write enable from kit buffers
WLEN_RISE   = 1.0
WLEN_FALL   = 4.0
PCH_RELEASE = 0.8
PCH_RETURN  = 4.6
SAE_FALL    = 4.3
WREN_RISE   = 1.1
COLUMN_END  = 8.0
# Sense enable comes from the timer itself, so its edge into the amplifiers'
# load is the macro's; the delays are those of its trigger after WLEN.
SAE_DELAYS  = (-0.03, 0.07)          # one read of each polarity, around the timer's own wait
REGEN_SPLITS_MV = (10.0, 30.0)       # held by sources, above the amplifier's own offset
REGEN_SAE   = -0.03
ROWS        = 8
CELLS_ON_WL = 32
OTHER_SLICES = 15
COLUMNS = {"rise": ("read", 1, SAE_DELAYS[0]), "fall": ("read", 0, SAE_DELAYS[1])}
COLUMNS.update({f"g{n}": ("regen", 1, split) for n, split in enumerate(REGEN_SPLITS_MV)})
COLUMNS["write"] = ("write", 1, None)

# Trim ends, found by bisection with both ends in one deck. One decision a
# transient, because the latch needs several nanoseconds to forget the last.
TRIM_CODES   = {"c0": (0, -400.0, 400.0), "c31": (31, -400.0, 400.0)}
TRIM_SAE     = 1.0
TRIM_SAMPLE  = 1.4                   # after SAE rises, while SAE is still high
TRIM_STEPS   = 8
TRIM_STOP    = 2.5

# Loads of the 15 slices that the control path drives but does not simulate,
# per slice, from the charge drawn by one drawn slice in this deck at tt
# (SAE 12.6 fF, PCH_B 14.4 fF, SEL 1.8 fF, SEL_B 1.8 fF, WREN 2.3 fF,
# D and DB 1.2 fF). Each corner's run prints its own charge for comparison.
SLICE_LOADS_FF = {"sae": 12.6, "pch_b": 14.4, "sel": 1.8, "sel_b": 1.8, "wren": 2.3, "cal": 3.0}
WIRE_FF        = 12.0                # SAE, PCH_B, SEL, SEL_B and WREN along 16 slices
WORDLINE_FF    = 10.0


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def source(name, node, start, changes, tstop, ohms=SOURCE_OHMS):
    return [f"V{name} {node}_src 0 PWL("] + pwl(start, changes, tstop) + ["+ )", f"R{name} {node}_src {node} {ohms}"]


def pass_gates(node, count, prefix):
    return [f"X{prefix}{k} 0 {node} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42"
            for k in range(count)]


def control_block():
    """ctrl, rowdec, replica row and timer as in the macro, the columns as their measured loads."""
    clock = []
    for edge, period in zip(EDGES_NS, PERIODS_NS):
        clock += [(edge, 1), (edge + period / 2, 0)]
    write_edge, idle_edge = EDGES_NS[1], EDGES_NS[2]
    out = ["", "* control path: clock branch, decoder, timer", "Vddc vddc 0 {vdd}"]
    out += source("clk", "clk", 0, clock, TSTOP_NS, CLOCK_OHMS)
    out += source("ce", "ce", 1, [(idle_edge - 2.0, 0)], TSTOP_NS)
    out += source("we", "we", 0, [(write_edge - 4.5, 1), (idle_edge - 2.0, 0)], TSTOP_NS)
    out += source("cal", "cal_a", 0, [], TSTOP_NS)
    out += ["Xbcal cal_a 0 0 vddc vddc cal sky130_fd_sc_hd__buf_4"]
    data = " ".join(["0"] * 16)
    di = " ".join(f"di{bit}" for bit in reversed(range(16)))
    db = " ".join(f"db{bit}" for bit in reversed(range(16)))
    wl = " ".join(f"wl{row}" for row in reversed(range(ROWS)))
    out += [f"Xctrl clk ce we 0 0 0 0 {data} cal wloff wlr wlen trig saen pch_b wren sel sel_b "
            f"a3t a3c a2t a2c a1t a1c lclk {di} {db} vddc 0 ctrl",
            f"Xrow a3t a3c a2t a2c a1t a1c wlen {wl} vddc 0 rowdec",
            "Xtim trig saen sae wloff vddc 0 timer",
            "Xblclk lclk 0 0 vddc vddc lclk_a sky130_fd_sc_hd__buf_1",
            "Xrepdrv vddc vddc vddc wlen wlr vddc 0 wldrv"]
    out += pass_gates("wlr", 2 * CELLS_ON_WL, "rep")
    out += pass_gates("wl0", 2 * CELLS_ON_WL, "wg")
    out += [f"Cwl{row} wl{row} 0 {WORDLINE_FF}f" for row in range(ROWS)]
    for net, per_slice in SLICE_LOADS_FF.items():
        wire = WIRE_FF if net != "cal" else 0.0
        out.append(f"Cl_{net} {net} 0 {number(16 * per_slice + wire)}f")
    out += [f"Cdi{bit} di{bit} 0 1.2f" for bit in range(16)] + [f"Cdb{bit} db{bit} 0 1.2f" for bit in range(16)]
    return out


def column_block():
    """Slices with their bitline pairs on one wordline, sense enable at set delays, and one write."""
    out = ["", "* columns on one wordline, driven as the decoder drives it"]
    out += source("wlen", "wlen_k_a", 0, [(WLEN_RISE, 1), (WLEN_FALL, 0)], TSTOP_NS)
    out += ["Vddk vddk 0 {vdd}", "Xbwlen wlen_k_a 0 0 vddk vddk wlen_k sky130_fd_sc_hd__buf_4",
            "Xwd vddk vddk vddk wlen_k wlk vddk 0 wldrv", f"Cwlk wlk 0 {WORDLINE_FF}f"]
    on_line = sum(kind != "regen" for kind, stored, delay in COLUMNS.values())
    out += pass_gates("wlk", 2 * CELLS_ON_WL - 2 * on_line, "wk")
    out += source("pch", "pchk_a", 0, [(PCH_RELEASE, 1), (PCH_RETURN, 0)], TSTOP_NS)
    out += ["Xbpch pchk_a 0 0 vddk vddk pchk sky130_fd_sc_hd__buf_4",
            f"Cpch pchk 0 {number(OTHER_SLICES * SLICE_LOADS_FF['pch_b'] + WIRE_FF)}f",
            "Vselk selk 0 0", "Vselbk selbk 0 {vdd}", "Vt4 t4k 0 {vdd}", "Vcalk calk 0 0"]
    out += source("wren", "wrenk_a", 0, [(WREN_RISE, 1), (WLEN_FALL, 0)], TSTOP_NS)
    out += ["Xbwren wrenk_a 0 0 vddk vddk wrenk sky130_fd_sc_hd__buf_4", "Vdbw dbw 0 {vdd}"]
    for name, (kind, stored, delay) in COLUMNS.items():
        out += ["", f"* column {name}: {kind} of a stored {stored}", f"Vdd_{name} vdd_{name} 0 {{vdd}}"]
        if kind == "write":
            out += [f"Vsae_{name} sae_{name} 0 0"]
            wren, d, db = "wrenk", "0", "dbw"
        else:
            fire = WLEN_RISE + (REGEN_SAE if kind == "regen" else delay)
            out += source(f"sae_{name}", f"sae_{name}_a", 0, [(fire, 1), (SAE_FALL, 0)], TSTOP_NS)
            out += [f"Xbtrig_{name} sae_{name}_a 0 0 vddk vddk trig_{name} sky130_fd_sc_hd__buf_2",
                    f"Xtim_{name} trig_{name} vddk sae_{name}_d wloff_{name} vddk 0 timer",
                    f"Cwloff_{name} wloff_{name} 0 2f",
                    f"Visae_{name} sae_{name}_d sae_{name} 0",
                    f"Csae_{name} sae_{name}_d 0 {number(OTHER_SLICES * SLICE_LOADS_FF['sae'] + WIRE_FF)}f"]
            wren, d, db = "0", "0", "0"
        out.append(f"Xs_{name} bl0_{name} blb0_{name} bl1_{name} blb1_{name} pchk selk selbk {d} {db} {wren} "
                   f"sae_{name} t4k 0 0 0 0 calk q_{name} vdd_{name} 0 slice")
        if kind == "regen":
            out += [f"Vbl_{name} bl0_{name}_src 0 {{vdd}}", f"Vblb_{name} blb0_{name}_src 0 {{vdd - {delay / 1000}}}",
                    f"Rbl_{name} bl0_{name}_src bl0_{name} 1k", f"Rblb_{name} blb0_{name}_src blb0_{name} 1k",
                    f"Cbl0_{name} bl0_{name} 0 20f", f"Cblb0_{name} blb0_{name} 0 20f",
                    f"Vbl1_{name} bl1_{name} 0 {{vdd}}", f"Vblb1_{name} blb1_{name} 0 {{vdd}}"]
            out += [f"Xld_{name} 0 q_{name} 0 0 vddk vddk ld_{name} sky130_fd_sc_hd__dfxtp_1",
                    f"Cq_{name} q_{name} 0 10f"]
            continue
        for pair in (0, 1):
            for row in range(ROWS):
                line = "wlk" if row == 0 else "0"
                out.append(f"Xc_{name}_{pair}_{row} bl{pair}_{name} blb{pair}_{name} {line} vdd_{name} 0 bitcell")
            out += [f"Cbl{pair}_{name} bl{pair}_{name} 0 2f", f"Cblb{pair}_{name} blb{pair}_{name} 0 2f"]
        out += [f"Xld_{name} 0 q_{name} 0 0 vddk vddk ld_{name} sky130_fd_sc_hd__dfxtp_1", f"Cq_{name} q_{name} 0 10f"]
    return out


def trim_block():
    """Both ends of the trim range, each with its own input split."""
    out = ["", "* trim ends", "Vpcht pcht 0 {vdd}", "Vddt vddt 0 {vdd}"]
    out += [f"Vsaet saet_a 0 PULSE(0 {{vdd}} {number(TRIM_SAE)}n 50p 50p 2n 4n)",
            "Xbsaet saet_a 0 0 vddt vddt saet sky130_fd_sc_hd__buf_8",
            f"Csaet saet 0 {number(OTHER_SLICES * SLICE_LOADS_FF['sae'] + WIRE_FF)}f"]
    for name, (code, low, high) in TRIM_CODES.items():
        level = "{vdd}" if code else "0"
        out += [f".param split_{name} = 0",
                f"Vbl_{name} bl0_{name}_src 0 {{vdd - max(-split_{name}, 0)}}",
                f"Vblb_{name} blb0_{name}_src 0 {{vdd - max(split_{name}, 0)}}",
                f"Rbl_{name} bl0_{name}_src bl0_{name} 1k", f"Rblb_{name} blb0_{name}_src blb0_{name} 1k",
                f"Cbl_{name} bl0_{name} 0 20f", f"Cblb_{name} blb0_{name} 0 20f",
                f"Vbl1_{name} bl1_{name} 0 {{vdd}}", f"Vblb1_{name} blb1_{name} 0 {{vdd}}",
                f"Xs_{name} bl0_{name} blb0_{name} bl1_{name} blb1_{name} pcht selk selbk 0 0 0 saet "
                f"{' '.join([level] * 5)} calk q_{name} vddt 0 slice",
                f"Xld_{name} 0 q_{name} 0 0 vddt vddt ld_{name} sky130_fd_sc_hd__dfxtp_1", f"Cq_{name} q_{name} 0 10f"]
    return out


def trim_measures():
    """Bisection of each end's offset: a split that OUTN answers (DL above DLB) lies above it.

    Only the sign of the answer is taken. Near the end of a search the latch
    resolves slowly, at ss_cold to a third of the supply by the sample.
    """
    at = number(TRIM_SAE + TRIM_SAMPLE) + "n"
    out = ["set num_threads=1", "set home = $curplot"]
    for name, (code, low, high) in TRIM_CODES.items():
        out += [f"set low_{name} = {low / 1000}", f"set high_{name} = {high / 1000}"]
    out += ["let undecided = 0", f"repeat {TRIM_STEPS}"]
    for name in TRIM_CODES:
        out += [f"  let middle_{name} = ($low_{name} + $high_{name}) / 2", f"  set middle_{name} = \"$&middle_{name}\"",
                f"  alterparam split_{name} = $middle_{name}"]
    out += ["  reset", f"  tran 10p {number(TRIM_STOP)}n", "  let vsup = v(vddt)[0]"]
    for name in TRIM_CODES:
        out += [f"  meas tran dp_{name} find v(xs_{name}.outp) at={at}",
                f"  meas tran dn_{name} find v(xs_{name}.outn) at={at}",
                f"  let answer_{name} = (dp_{name} - dn_{name}) / vsup",
                f"  if abs(answer_{name}) lt 0.01", "    let undecided = undecided + 1", "  end",
                f"  if answer_{name} gt 0", f"    set high_{name} = $middle_{name}", "  else",
                f"    set low_{name} = $middle_{name}", "  end"]
    out += ["  destroy $curplot", "end", "setplot $home"]
    names = ["undecided"]
    for name in TRIM_CODES:
        out += [f"let offset_{name}_mv = 500 * ($low_{name} + $high_{name})",
                f"let low_{name}_mv = 1000 * $low_{name}", f"let high_{name}_mv = 1000 * $high_{name}"]
        names += [f"offset_{name}_mv", f"low_{name}_mv", f"high_{name}_mv"]
    return out + [f"print {name}" for name in names] + ["quit"], names


def cell_block():
    """One cell reading a stored 1 onto bitlines held at the supply."""
    return ["", "* cell current", "Vddm vddm 0 {vdd}", "Vblm vddm blm 0", "Vblbm vddm blbm 0",
            "Xcm blm blbm vddm vddm 0 bitcell"]


def latch_nodes(netlist_text):
    """The output latch's two nodes inside a slice: flat in the extraction, nested in the schematic."""
    if re.search(r"\bxol_ql\b", netlist_text, re.IGNORECASE):
        return "xol_ql", "xol_qbl"
    return "xol.ql", "xol.qbl"


def initial_conditions(latch):
    """Row 0 of pair 0 holds the word each column reads, every other cell the opposite; Q starts opposite.

    Q is set through the output latch's own nodes: on Q alone the operating
    point kept whichever state the latch found.
    """
    ql, qbl = latch
    out = ["", ".ic v(xcm.qt)={vdd} v(xcm.qc)=0"]
    for name, (kind, stored, delay) in COLUMNS.items():
        q_high = kind != "regen" and not stored
        out.append(f".ic v(xs_{name}.{ql})={'{vdd}' if q_high else '0'} v(xs_{name}.{qbl})={'0' if q_high else '{vdd}'}")
        if kind == "regen":
            continue
        for pair in (0, 1):
            for row in range(ROWS):
                one = stored if pair == 0 and row == 0 else 1 - stored
                cell = f"xc_{name}_{pair}_{row}"
                out.append(f".ic v({cell}.qt)={'{vdd}' if one else '0'} v({cell}.qc)={'0' if one else '{vdd}'}")
    return out


def measures():
    reads = {name: spec for name, spec in COLUMNS.items() if spec[0] != "write"}
    out = ["set num_threads=1", "run", "meas tran vsup find v(vddc) at=0.5n", "let half = vsup / 2"]

    # control path, read cycle
    edge = EDGES_NS[0]
    out += [f"meas tran tclk when v(clk)=$&half rise=1 td={number(edge - 1)}n",
            f"meas tran twlen when v(wlen)=$&half rise=1 td={number(edge - 1)}n",
            f"meas tran twl when v(wl0)=$&half rise=1 td={number(edge - 1)}n",
            f"meas tran tsae when v(sae)=$&half rise=1 td={number(edge - 1)}n",
            "let t_clk_ns = 1e9 * (twlen - tclk)", "let t_dec_ns = 1e9 * (twl - twlen)",
            "let t_timer_ns = 1e9 * (tsae - twlen)"]
    for n, op in enumerate(CYCLE_OPS):
        start, stop = EDGES_NS[n] - 1.0, EDGES_NS[n] + PERIODS_NS[n] - 1.0
        out += [f"meas tran qc_{op} integ i(vddc) from={number(start)}n to={number(stop)}n",
                f"let e_ctrl_{op}_pj = -1e12 * qc_{op} * vsup"]

    # columns: the output that falls is OUTN for a stored 1, OUTP for a stored 0
    out += [f"meas tran twlk when v(wlk)=$&half rise=1 td={number(WLEN_RISE - 0.5)}n"]
    for name, (kind, stored, delay) in reads.items():
        output, edge = ("outn", "rise") if stored else ("outp", "fall")
        high, low = ("dl", "dlb") if stored else ("dlb", "dl")
        out += [f"meas tran tsae_{name} when v(sae_{name})=$&half rise=1 td={number(WLEN_RISE)}n",
                f"meas tran vh_{name} find v(xs_{name}.{high}) at=tsae_{name}",
                f"meas tran vl_{name} find v(xs_{name}.{low}) at=tsae_{name}",
                f"meas tran to_{name} when v(xs_{name}.{output})=$&half fall=1 td={number(WLEN_RISE)}n",
                f"meas tran tq_{name} when v(q_{name})=$&half {edge}=1 td={number(WLEN_RISE)}n",
                f"meas tran qs_{name} integ i(visae_{name}) from={number(WLEN_RISE)}n to={number(SAE_FALL)}n",
                f"meas tran qk_{name} integ i(vdd_{name}) from=0.5n to={number(COLUMN_END)}n",
                f"let wait_{name}_ns = 1e9 * (tsae_{name} - twlk)",
                f"let split_{name}_mv = 1e3 * (vh_{name} - vl_{name})",
                f"let decide_{name}_ns = 1e9 * (to_{name} - tsae_{name})",
                f"let out_{name}_ns = 1e9 * (tq_{name} - to_{name})",
                f"let c_sae_{name}_ff = 1e15 * qs_{name} / vsup",
                f"let e_col_{name}_pj = -1e12 * qk_{name} * vsup"]
    out += ["meas tran qk_write integ i(vdd_write) from=0.5n to=" + number(COLUMN_END) + "n",
            "let e_col_write_pj = -1e12 * qk_write * vsup",
            f"meas tran cell_written find v(xc_write_0_0.qt) at={number(WLEN_FALL)}n",
            "let written_v = cell_written",
            "meas tran icell find i(vblbm) at=1n", "let i_cell_ua = 1e6 * icell"]

    printed = ["t_clk_ns", "t_dec_ns", "t_timer_ns", "i_cell_ua", "e_col_write_pj", "written_v", "vsup"]
    printed += [f"e_ctrl_{op}_pj" for op in CYCLE_OPS]
    for name in reads:
        printed += [f"wait_{name}_ns", f"split_{name}_mv", f"decide_{name}_ns", f"out_{name}_ns", f"c_sae_{name}_ff",
                    f"e_col_{name}_pj"]
    out += [f"print {name}" for name in printed] + ["quit"]
    return out, printed


def includes(header, netlist, folder):
    """Header, signoff's netlist and the levels that it does not give."""
    return [f".include {path}" for path in [header, netlist] + level_copies(folder, netlist, LEVELS)]


def decks(header, netlist, folder):
    """The path deck and the trim deck in folder, each with the figures that it prints.

    The trim ends run on their own: in one deck with the path blocks the
    operating point failed to converge.
    """
    common = includes(header, netlist, folder)
    control, printed = measures()
    path = ["* model blocks: control path, columns and cell"] + common + [".option klu bypass=1"]
    latch = latch_nodes(Path(netlist).read_text())
    path += control_block() + column_block() + cell_block() + initial_conditions(latch)
    path += ["", f".tran 10p {number(TSTOP_NS)}n 0 100p", ".control"] + control + [".endc", ".end"]
    trim_control, trims = trim_measures()
    trim = ["* model blocks: trim ends"] + common + [".option klu bypass=1", "Vselk selk 0 0", "Vselbk selbk 0 {vdd}",
                                                   "Vcalk calk 0 0"]
    trim += trim_block() + ["", ".control"] + trim_control + [".endc", ".end"]
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    written = []
    for name, lines, names in (("blocks", path, printed), ("trim", trim, trims)):
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        written.append((name, names))
    return written


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def parse(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"block figure {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"block simulation gave no {', '.join(missing[:4])}")
    return figures


def simulate(folder, header, netlist):
    """Both block decks at the corner of header; every printed figure, or MeasureError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, names in decks(header, netlist, folder):
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"block simulation {name}: ngspice exited with status {result.returncode} (see {log})")
        failures = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
        if failures:
            raise MeasureError(f"block simulation {name}: ngspice reported: {failures[0].strip()}")
        figures.update(parse(result.stdout, names))
    return figures


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
# Ranges a fitted parameter must lie in; outside one the blocks did not do
# what the fit assumes.
RANGES = {
    "t_clk_ns":   (0.05, 2.0),
    "t_dec_ns":   (0.0, 2.0),
    "t_timer_ns": (0.05, 2.0),
    "i_cell_ua":  (5.0, 1000.0),
    "c_dl_ff":    (5.0, 1000.0),
    "t0_ns":      (0.01, 2.0),
    "tau_ns":     (0.001, 0.5),
    "t_out_ns":   (0.02, 2.0),
    "step_mv":    (-50.0, 50.0),     # a trim that does not move the offset still fits
}


def checked(name, value):
    low, high = RANGES[name]
    if not (math.isfinite(value) and low <= value <= high):
        raise MeasureError(f"fitted {name} = {value:.4g} lies outside {low} to {high}")
    return value


def fit(figures, vdd):
    """Model parameters from the block figures at one corner.

    The split grows linearly from a start a little after the wordline's 50 %
    point; that start is taken into t_dec. Regeneration is fitted on the
    rising read and the two held splits, and the falling read's longer
    decision and output path are added, because access is the later edge.
    The amplifiers of the macro are matched, so every column's offset is the
    midpoint of its trim ends, and the noise is left to the caller.
    """
    if figures["written_v"] > vdd / 2:
        raise MeasureError(f"block write left its cell at {figures['written_v']:.3g} V")
    reads = [name for name, (kind, stored, delay) in COLUMNS.items() if kind == "read"]
    waits = np.array([figures[f"wait_{name}_ns"] for name in reads])
    splits = np.array([figures[f"split_{name}_mv"] for name in reads])
    if np.any(splits <= 0) or waits[1] <= waits[0]:
        raise MeasureError(f"block reads gave splits {splits} mV at waits {waits} ns")
    slope = (splits[1] - splits[0]) / (waits[1] - waits[0])
    start = waits[0] - splits[0] / slope

    # a decision within 1 % of the supply at its sample lies within microvolts
    # of the end it brackets; one such step is let through
    if figures["undecided"] > 1:
        raise MeasureError(f"trim ends: {figures['undecided']:g} decisions not taken in time")
    for name, (code, low, high) in TRIM_CODES.items():
        if figures[f"low_{name}_mv"] <= low or figures[f"high_{name}_mv"] >= high:
            raise MeasureError(f"trim end at code {code} lies outside {low:g} to {high:g} mV")
    span = figures["offset_c0_mv"] - figures["offset_c31_mv"]
    step = checked("step_mv", span / 31)
    offset = -0.5 * (figures["offset_c0_mv"] + figures["offset_c31_mv"])
    residual = offset + 0.5 * step

    # regeneration on the effective input, split plus the residual at code 16
    held = [name for name, (kind, stored, delay) in COLUMNS.items() if kind == "regen"] + ["rise"]
    dv = np.array([figures[f"split_{name}_mv"] for name in held]) + residual
    decide = np.array([figures[f"decide_{name}_ns"] for name in held])
    if np.any(dv <= 0):
        raise MeasureError(f"block regeneration inputs {dv} mV are not all positive")
    design = np.column_stack([np.ones(len(dv)), np.log(1000 * vdd / dv)])
    (t0, tau), *_ = np.linalg.lstsq(design, decide, rcond=None)
    t0 += max(0.0, figures["decide_fall_ns"] - figures["decide_rise_ns"])

    i_cell = figures["i_cell_ua"]

    params = {
        "vdd_v":      vdd,
        "t_clk_ns":   checked("t_clk_ns", figures["t_clk_ns"]),
        "t_dec_ns":   checked("t_dec_ns", figures["t_dec_ns"] + start),
        "t_timer_ns": checked("t_timer_ns", figures["t_timer_ns"]),
        "i_cell_ua":  checked("i_cell_ua", i_cell),
        "c_dl_ff":    checked("c_dl_ff", 1000 * i_cell / slope),
        "t0_ns":      checked("t0_ns", t0),
        "tau_ns":     checked("tau_ns", tau),
        "t_out_ns":   checked("t_out_ns", max(figures["out_rise_ns"], figures["out_fall_ns"])),
    }
    for column in range(16):
        params[f"offset_mv_{column}"] = offset
        params[f"step_mv_{column}"] = step

    # energy a cycle: the control path and 16 columns
    column_read = 0.5 * (figures["e_col_rise_pj"] + figures["e_col_fall_pj"])
    params["e_read_pj"] = figures["e_ctrl_read_pj"] + 16 * column_read
    params["e_write_pj"] = figures["e_ctrl_write_pj"] + 16 * figures["e_col_write_pj"]
    params["e_idle_pj"] = figures["e_ctrl_idle_pj"]
    params["e_cal_pj"] = params["e_read_pj"]
    return params

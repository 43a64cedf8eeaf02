# ---------------------------------------------------------------------------
# levels.py  netlist levels and ngspice settings of macro decks
# ---------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Settings signoff gives its own decks. Without ngbehavior=hsa the macro's
# netlist takes minutes to expand.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set ngbehavior=hsa"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|simulation interrupted", re.IGNORECASE)


def defined_subcircuits(netlist):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))


def level_copies(folder, netlist, levels):
    """Copies in folder of the hand-written levels that signoff's netlist does not define.

    A level drawn and extracted (the slice) comes in signoff's netlist, so its
    schematic here would hide the extraction.
    """
    given = {name.lower() for name in defined_subcircuits(netlist)}
    copies = []
    for level in levels:
        if level in given:
            continue
        copy = Path(folder) / f"{level}.sp"
        copy.write_text((ROOT / "netlist" / f"{level}.sp").read_text().replace("$ROOT", str(ROOT)))
        copies.append(copy)
    return copies

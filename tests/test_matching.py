# ---------------------------------------------------------------------------
# test_matching.py  matched-node capacitances of the extracted slice
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ratcol import MeasureError
from ratcol.matching import capacitors, figures, main, relative_pct

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "matching_known.spice"
WORST = CASES / "matching_worst.spice"


def known_lines():
    return KNOWN.read_text().splitlines()


# known answer

def test_known_figures():
    rows, values = figures(capacitors(KNOWN))
    assert values["xa_wire_ff"] == pytest.approx(5.2)
    assert values["xb_wire_ff"] == pytest.approx(5.3)
    assert values["xa_xb_pct"] == pytest.approx(50.0)
    assert values["outn_outp_pct"] == pytest.approx(1.0)
    assert values["dl_dlb_pct"] == pytest.approx(0.0)
    assert values["match_worst_pct"] == pytest.approx(50.0)
    table = {(prefix, name): (a, b, pct) for prefix, name, a, b, pct in rows}
    assert table[("xa_xb", "sae")] == pytest.approx((0.2, 0.1, 50.0))
    assert table[("xa_xb", "total")] == pytest.approx((5.2, 5.3, 100 * 0.1 / 5.3))
    assert table[("dl_dlb", "sel_b")] == pytest.approx((0.05, 0.05, 0.0))


def test_printed_figures(capsys):
    assert main([str(KNOWN)]) == 0
    printed = capsys.readouterr().out
    assert "match_worst_pct = 50.0000" in printed
    assert "xa_wire_ff = 5.2000" in printed


# worst picked in both orders

@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_difference_either_order(first, second):
    assert relative_pct(first, second) == pytest.approx(50.0)


def test_worst_with_second_larger():
    _, values = figures(capacitors(WORST))
    assert values["xa_xb_pct"] == pytest.approx(50.0)
    assert values["outn_outp_pct"] == pytest.approx(100 * 0.2 / 0.3)
    assert values["bl1_blb1_pct"] == pytest.approx(20.0)
    assert values["match_worst_pct"] == pytest.approx(100 * 0.2 / 0.3)


# missing and garbled input

def test_missing_node(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("\n".join(line for line in known_lines() if "outp" not in line))
    with pytest.raises(MeasureError, match="outp"):
        figures(capacitors(netlist))
    assert main([str(netlist)]) == 1


def test_garbled_value(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(KNOWN.read_text().replace("C5 xsa_xa SAE 0.2f", "C5 xsa_xa SAE two"))
    with pytest.raises(MeasureError, match="not a number"):
        capacitors(netlist)


def test_short_line(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(KNOWN.read_text().replace("C5 xsa_xa SAE 0.2f", "C5 xsa_xa"))
    with pytest.raises(MeasureError, match="cannot be read"):
        capacitors(netlist)


def test_no_slice_or_no_file(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("* nothing\n.subckt other a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        capacitors(netlist)
    assert main([str(tmp_path / "absent.spice")]) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) == 1

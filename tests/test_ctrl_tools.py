# ----------------------------------------------------------------------------
# test_ctrl_tools.py - controller netlist writer and bench parser
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE.parent / "benches"))

import ctrl_spice  # noqa: E402
import logic  # noqa: E402

CASES = HERE / "cases"


# ---- netlist writer ---------------------------------------------------------

def test_netlist_known_answer(tmp_path):
    target = tmp_path / "ctrl.spice"
    assert ctrl_spice.main(["ctrl_spice.py", str(CASES / "ctrl_small.json"), str(target)]) == 0
    lines = [line for line in target.read_text().splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt hinro_ctrl ck rst_n g1 g0 f4 f3 f2 f1 VPWR VGND"
    assert "x1 g0 VGND VGND VPWR VPWR f1 sky130_fd_sc_hd__inv_1" in lines
    assert "x3 ck VGND VGND VPWR VPWR f3 sky130_fd_sc_hd__buf_1" in lines
    assert lines[-1] == ".ends"


def test_netlist_missing_input_fails(tmp_path):
    assert ctrl_spice.main(["ctrl_spice.py", str(tmp_path / "none.json"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_netlist_garbled_input_fails(tmp_path):
    source = tmp_path / "cut.json"
    source.write_text((CASES / "ctrl_small.json").read_text()[:300])
    assert ctrl_spice.main(["ctrl_spice.py", str(source), str(tmp_path / "out.spice")]) == 1


def test_netlist_unknown_cell_fails(tmp_path):
    design = json.loads((CASES / "ctrl_small.json").read_text())
    design["modules"]["hinro_ctrl"]["cells"]["buffer_f2"]["type"] = "nokit_buf_1"
    source = tmp_path / "unknown.json"
    source.write_text(json.dumps(design))
    assert ctrl_spice.main(["ctrl_spice.py", str(source), str(tmp_path / "out.spice")]) == 1


# ---- bench output parser ----------------------------------------------------

def bench_text(mismatches=0, unknown=0, end=True, extra=()):
    lines = [f"CASE {name}" for name in logic.CASES]
    lines += [f"MISMATCH {100.0 + n:.1f} f=1000 expected 1111" for n in range(mismatches)]
    lines += [f"UNKNOWN {200.0 + n:.1f} f=10x0" for n in range(unknown)]
    lines += list(extra)
    lines.append(f"TALLY checks=120 mismatches={mismatches} unknown={unknown} edges=60")
    if end:
        lines.append(logic.END)
    return "\n".join(lines)


@pytest.mark.parametrize("counts", [(0, 0), (2, 0), (0, 3), (3, 2)])
def test_parser_counts(counts):
    mismatches, unknowns, details = logic.parse(bench_text(*counts))
    assert (mismatches, unknowns) == counts
    assert len(details) == sum(counts)


def test_parser_needs_end_marker():
    with pytest.raises(logic.BenchError):
        logic.parse(bench_text(end=False))


def test_parser_refuses_unparsed_line():
    with pytest.raises(logic.BenchError):
        logic.parse(bench_text(extra=["VCD info: dumpfile opened"]))


def test_parser_refuses_tally_without_its_faults():
    text = bench_text().replace("mismatches=0", "mismatches=2")
    with pytest.raises(logic.BenchError):
        logic.parse(text)

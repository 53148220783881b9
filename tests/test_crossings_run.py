"""Crossing run record tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossings"))
import run  # noqa: E402

COMMIT = run.git("rev-parse", "--short", "HEAD").strip()


def as_signoff_writes(text, cell):
    """A cell's text without comments, its .ends named, as in a run's netlist."""
    lines = [line.split("$")[0].rstrip() for line in text.splitlines() if not line.startswith("*")]
    return "\n".join(".ends " + cell if line.startswith(".ends") else line for line in lines if line.strip()) + "\n"


def test_circuit_lines():
    print("reading circuit lines without comments")
    text = "* title\n\nXa  a b  vss vss nfet w=1 $ reason\n.ENDS cell\n"
    assert run.circuit_lines(text) == ["xa a b vss vss nfet w=1", ".ends"]


def test_committed_cell_matches(tmp_path):
    print("matching a netlist written from the committed divbuf")
    committed = run.git("show", f"{COMMIT}:circuits/divbuf.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench test\n" + as_signoff_writes(committed, "divbuf"))
    assert run.cells_not_as_committed(str(netlist), COMMIT) == []


def test_changed_cell_is_listed(tmp_path):
    print("listing a divbuf with one device changed")
    committed = as_signoff_writes(run.git("show", f"{COMMIT}:circuits/divbuf.spice"), "divbuf")
    first = next(line for line in committed.splitlines() if line.lower().startswith("x"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(committed.replace(first, first + " m=2", 1))
    assert run.cells_not_as_committed(str(netlist), COMMIT) == ["divbuf"]


def test_missing_netlist_fails(tmp_path):
    print("refusing a run without its netlist")
    with pytest.raises(OSError):
        run.cells_not_as_committed(str(tmp_path / "cells.spice"), COMMIT)


def test_extracted_cell_is_held_to_its_layout(tmp_path):
    print("leaving an extracted cell to its layout script")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* divbuf, extracted by Magic\n"
                       ".subckt divbuf vdd vss in_p in_n ck\nX0 a b c d nfet w=1\n.ends\n")
    assert run.cells_not_as_committed(str(netlist), COMMIT) == []

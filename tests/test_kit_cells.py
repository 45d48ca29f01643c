"""Every kit cell that the transistor sequencer uses is simulated from its extracted layout."""
import os
import re
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")


def used_cells():
    cells = set()
    for path in ("build/seq.sp", "benches/seq_cosim.sp"):
        with open(os.path.join(ROOT, path)) as netlist:
            cells |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", netlist.read(), flags=re.M))
    return cells


def test_every_kit_cell_has_its_extracted_layout():
    print("kit cell test: build/seq.sp and the cosim wrapper against the [[cell]] entries of signoff/negpump.toml")
    with open(os.path.join(ROOT, "signoff", "negpump.toml"), "rb") as config:
        entries = {cell["name"]: cell for cell in tomllib.load(config).get("cell", [])}
    cells = used_cells()
    assert len(cells) > 10, "no kit cells found in the sequencer's netlist"
    missing = sorted(cell for cell in cells if entries.get(cell, {}).get("parasitics") != "c")
    assert not missing, f"kit cells without an extracted layout: {missing}"

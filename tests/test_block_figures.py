# ----------------------------------------------------------------------------
# test_block_figures.py : keys and reuse of shared block-bench figures
# ----------------------------------------------------------------------------
from benches import block_figures
from model import blocks

HEADER = """* tt
.param MC_MM_SWITCH={mm}
.param MC_PR_SWITCH=0
.option seed={seed}
.temp 27
"""

NETLIST = """* cells
.subckt antrate_ota1 INP INN OUTP OUTN
M1 OUTP INP 0 0 nfet
.ends
.subckt antrate_dither DITH DITHP
R1 DITH DITHP {value}
.ends
"""


def test_seed_left_out_only_without_mismatch():
    off = [block_figures.header_key(HEADER.format(mm=0, seed=seed)) for seed in (1, 3)]
    on = [block_figures.header_key(HEADER.format(mm=1, seed=seed)) for seed in (1, 3)]
    assert off[0] == off[1]
    assert on[0] != on[1]
    sample = HEADER.format(mm=0, seed=2).replace("* tt", "* tt sample 2")
    assert block_figures.header_key(sample) == off[0]


def test_cells_that_no_deck_places_are_left_out():
    decks = "xota inp inn outp outn antrate_ota1"
    one = block_figures.placed_cells(NETLIST.format(value="1k"), decks)
    other = block_figures.placed_cells(NETLIST.format(value="2k"), decks)
    assert one == other
    assert "antrate_ota1" in one and "antrate_dither" not in one
    changed = block_figures.placed_cells(NETLIST.replace("M1 OUTP", "M1 OUTN"), decks)
    assert changed != one
    named = NETLIST.replace("* cells", "* The cells of bench model") + "\n* antrate_dither\n"
    assert block_figures.placed_cells(named, decks) == one


def test_figures_are_measured_once(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(value="1k"))
    calls = []

    def measure(header_text, netlist_path, workdir, vdd, temp):
        calls.append(workdir)
        return "parameters", {"b1_a": 0.5}

    monkeypatch.setattr(block_figures, "STORE", tmp_path / "store")
    monkeypatch.setattr(blocks, "measure", measure)
    monkeypatch.setattr(blocks, "parameters", lambda figures, temp: ("from", figures))
    first = block_figures.measure(HEADER.format(mm=0, seed=1), netlist, tmp_path / "a")
    second = block_figures.measure(HEADER.format(mm=0, seed=4), netlist, tmp_path / "b")
    third = block_figures.measure(HEADER.format(mm=0, seed=1), netlist, tmp_path / "c", vdd=1.7)
    assert first == ("parameters", {"b1_a": 0.5}, False)
    assert second == (("from", {"b1_a": 0.5}), {"b1_a": 0.5}, True)
    assert third[2] is False
    assert len(calls) == 2

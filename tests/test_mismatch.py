import numpy as np
import pytest

from bafra import mismatch

CELLS = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n
+ nfin=2
Rload y vss 1k
.ends
.subckt pair a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss inv
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return mismatch.subcircuits([path])


def test_transistors_walk_the_hierarchy(cells):
    names = mismatch.transistors(cells, ["Xtop in out vdd 0 pair", "Vdd vdd 0 0.7"])
    assert names == ["n.xtop.x1.nn", "n.xtop.x1.np", "n.xtop.x2.nn", "n.xtop.x2.np"]


def test_missing_subcircuit_fails(cells):
    with pytest.raises(KeyError):
        mismatch.transistors(cells, ["Xtop in out vdd 0 nosuchcell"])


def test_seed_zero_is_matched():
    assert set(mismatch.offsets(["n.x1.nn", "n.x1.np"], 0).values()) == {0.0}


def test_same_seed_same_draw_in_any_deck():
    inside = mismatch.offsets(["n.xbafra.xpump.nsource"], 7, root="xbafra")
    alone = mismatch.offsets(["n.xpump.nsource", "n.xpump.nsink"], 7)
    assert inside["n.xbafra.xpump.nsource"] == alone["n.xpump.nsource"]
    assert alone["n.xpump.nsource"] != alone["n.xpump.nsink"]
    assert mismatch.offsets(["n.xpump.nsource"], 8)["n.xpump.nsource"] != alone["n.xpump.nsource"]


def test_draws_have_the_stated_sigma():
    names = [f"n.x{index}.nn" for index in range(4000)]
    values = np.array(list(mismatch.offsets(names, 3).values()))
    assert abs(values.std() - 15e-3) < 1e-3
    assert abs(values.mean()) < 1e-3


def test_alter_lines_skip_zero():
    lines = mismatch.alter_lines({"n.x1.nn": 0.012, "n.x1.np": 0.0})
    assert lines == ["alter n.x1.nn delvtrand=0.012"]

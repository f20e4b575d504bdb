import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "startup.py"
INCLUDES = [".include header.spice", ".include cells.spice"]


@pytest.fixture(scope="module")
def startup():
    spec = importlib.util.spec_from_file_location("startup_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def capacitor_nodes(lines):
    return {line.split()[1] for line in lines if line.startswith("C")}


# DECK SHAPE

def test_operating_point_deck(startup):
    alters = ["alter n.xbias.nvbn_diode delvtrand=0.01"]
    text = startup.deck("bias on a steady supply", INCLUDES, ["Vdd vdd 0 0.7"], [],
                        startup.operating_point_analysis(alters), startup.BIAS_VECTORS)
    lines = text.splitlines()
    assert lines[0] == "* BAFRA bias on a steady supply"
    assert not any(line.startswith(".tran") for line in lines)
    assert lines.index(alters[0]) < lines.index("op")
    assert "print i(vcp_meter) i(vring_meter) v(vcm) v(vbn)" in lines
    assert lines[-2:] == [".endc", ".end"]


def test_transient_deck(startup):
    kick = [".ic v(xosc.p1)=0.05"]
    text = startup.deck("oscillator started by a supply ramp", INCLUDES, ["Vdd vdd 0 0.7"], kick,
                        startup.transient_analysis(3e-12, 32e-9, "ring_ramp.txt"), startup.RING_VECTORS)
    lines = text.splitlines()
    assert lines.index(kick[0]) < lines.index(".options method=trap rshunt=1e12")
    assert ".tran 3e-12 3.2e-08 0 3e-12 uic" in lines
    assert lines.index("run") < lines.index("wrdata ring_ramp.txt v(ck0) i(vring_meter) v(vbn)")


# LOADS

def test_bias_loads_unchanged_by_ring_nets(startup):
    lines = startup.bench_loads(ring=False)
    assert "Cfb fb 0 {0.36f*cscale}" not in lines
    assert capacitor_nodes(lines) == {"pd", "vcm", "vbn", "ibcp", "ibring", "cpload", "ringload",
                                      *(f"pump_source{unit}" for unit in range(16))}


def test_every_oscillator_output_is_loaded(startup):
    lines = startup.bench_loads(ring=True)
    wired = {line.split()[1] for line in lines if line.startswith("Cw")}
    for node in ["ck0", "ck90", "ck180", "ck270", "fb", "ckcnt"]:
        assert node in wired
    assert "Cfb fb 0 {0.36f*cscale}" in lines

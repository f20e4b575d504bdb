import os
import sys
from pathlib import Path

import pytest

from bafra import decks, devbench

DECK = """* title
.include {header}
.param vsup={vdd}
.include {build}/ring_cell.spice
.include {netlist}/ring.sp
V1 a 0 {vsup/2}
.control
tran 1p 1n
.endc
.end
"""


# CORNERS AND CROSSINGS

def test_crossings_as_stated():
    table = {crossing["name"]: crossing for crossing in decks.CROSSINGS}
    assert set(table) == {"ss_hot", "ff_cold", "ff_hot_low", "ss_fast_rc", "ff_slow_rc"}
    assert (table["ss_hot"]["process"], table["ss_hot"]["vdd"], table["ss_hot"]["temp"]) == ("ss", 0.665, 125)
    assert (table["ff_cold"]["process"], table["ff_cold"]["vdd"], table["ff_cold"]["temp"]) == ("ff", 0.735, -40)
    assert (table["ff_hot_low"]["process"], table["ff_hot_low"]["vdd"], table["ff_hot_low"]["temp"]) == ("ff", 0.665, 125)
    assert table["ss_fast_rc"]["params"]["rscale"] == table["ss_fast_rc"]["params"]["cscale"] == 0.8
    assert table["ff_slow_rc"]["params"]["rscale"] == table["ff_slow_rc"]["params"]["cscale"] == 1.2
    assert all(crossing["params"]["wscale"] == 1.0 for crossing in decks.CROSSINGS)


def test_crossing_names_apart_from_corners():
    assert not set(decks.corners()) & {crossing["name"] for crossing in decks.CROSSINGS}


def test_corner_settings_both_kinds():
    assert decks.corner_settings("ss")["temp"] == -40
    assert decks.corner_settings("ff_cold")["temp"] == -40
    with pytest.raises(KeyError):
        decks.corner_settings("sf")


def test_header_of_a_crossing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header = decks.development_header("ss_fast_rc").splitlines()
    assert header[0] == ".include /kit/asap7/models/ngspice/7nm_SS.pm"
    assert ".temp -40" in header and ".param vdd=0.665" in header
    assert ".param rscale=0.8" in header and ".param cscale=0.8" in header and ".param wscale=1.0" in header


# DECK EXPANSION

def test_expand_only_include_lines():
    text = devbench.expand(DECK, {"header": "header.spice", "build": "../b", "netlist": "../n"})
    lines = text.splitlines()
    assert ".include header.spice" in lines
    assert ".include ../b/ring_cell.spice" in lines
    assert ".include ../n/ring.sp" in lines
    assert "V1 a 0 {vsup/2}" in lines and ".param vsup={vdd}" in lines


def test_expand_marks_the_end_before_the_last_endc():
    lines = devbench.expand(DECK, {"header": "h", "build": "b", "netlist": "n"}).splitlines()
    assert lines.index(f"echo {decks.DONE}") == lines.index(".endc") - 1


@pytest.mark.parametrize("text, message", [
    (DECK.replace("{netlist}", "{nowhere}"), "unknown placeholder"),
    (DECK.replace(".control\ntran 1p 1n\n.endc\n", ""), "no .control"),
])
def test_expand_refuses(text, message):
    with pytest.raises(devbench.DeckError, match=message):
        devbench.expand(text, {"header": "h", "build": "b", "netlist": "n"})


@pytest.mark.parametrize("line, message", [
    (".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm", "without a placeholder"),
    (".include ../../build/pump.spice", "without a placeholder"),
    (".temp 25", "corner line"),
    (".param rscale=1 cscale=1 wscale=1", "corner line"),
])
def test_portable_check_refuses(line, message):
    with pytest.raises(devbench.DeckError, match=message):
        devbench.check_portable(DECK.replace(".param vsup={vdd}", line))


@pytest.mark.parametrize("deck", sorted((devbench.BENCHES).glob("*.sp")), ids=lambda path: path.stem)
def test_every_dev_deck_is_portable(deck):
    text = deck.read_text()
    devbench.check_portable(text, deck.name)
    assert "/work/" not in text and "/opt/" not in text


def test_prepare_writes_relative_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = devbench.prepare("ring_start", "ff_hot_low", tmp_path / "run")
    text = deck.read_text()
    assert ".include header.spice" in text
    include = next(line.split()[1] for line in text.splitlines() if line.endswith("ring.sp"))
    assert not os.path.isabs(include)
    assert (deck.parent / include).resolve() == devbench.ROOT / "netlist" / "ring.sp"
    assert "7nm_FF.pm" in (deck.parent / "header.spice").read_text()
    assert "bsimcmg.osdi" in (deck.parent / ".spiceinit").read_text()


def test_prepare_unknown_bench(tmp_path):
    with pytest.raises(devbench.DeckError, match="no bench"):
        devbench.prepare("nothing_tb", "tt", tmp_path)


# LOG CHECKS

GOOD_LOG = f"""Circuit: pump
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7

No. of Data Rows : 2008
tin                 =  2.815104e-09
receiver: delay rise 8.11 ps
FAILURES 0
{decks.DONE}
"""


def test_clean_log_passes():
    assert devbench.problems(GOOD_LOG) == []


@pytest.mark.parametrize("change, reason", [
    (("tin ", "Error: measure  tin  when(WHEN) : out of interval\ntin "), "Error: measure"),
    (("FAILURES 0", "FAILURES 2"), "FAILURES 2"),
    (("receiver:", "td=-20p: a measurement failed\nreceiver:"), "a measurement failed"),
    (("receiver:", "FAIL q at 6e9 Hz: an output crossing is missing\nreceiver:"), "FAIL q"),
    ((decks.DONE, "doAnalyses: TRAN:  Timestep too small"), "Timestep too small"),
    ((decks.DONE, ""), "never reached its end"),
])
def test_failed_log(change, reason):
    found = devbench.problems(GOOD_LOG.replace(*change))
    assert found and reason.lower() in found[0].lower()


def test_stepping_warning_is_no_failure():
    log = GOOD_LOG.replace("tin ", "Warning: Dynamic gmin stepping failed\ntin ")
    assert devbench.problems(log) == []


def test_results_drop_progress_lines():
    assert devbench.results(GOOD_LOG) == ["tin                 =  2.815104e-09", "receiver: delay rise 8.11 ps", "FAILURES 0"]


# RECORDS

def test_record_and_summary(tmp_path):
    top = tmp_path / "crossings"
    good = devbench.record(top / "pump_tb" / "ss_hot", "dev pump_tb at ss_hot",
                           [sys.executable, "-c", "print('power_uw = 12.5')"])
    bad = devbench.record(top / "vco" / "ff_cold", "vco at ff_cold",
                          [sys.executable, "-c", "import sys; print('fmin_ghz = 2'); sys.exit('band 4 stopped')"])
    assert good == "passed"
    assert bad == "failed: band 4 stopped"
    assert devbench.summary(top) == 1
    text = (top / "summary.md").read_text()
    assert "| pump_tb | ss_hot | passed |" in text
    assert "| vco | ff_cold | failed: band 4 stopped |" in text
    assert "power_uw = 12.5" in text and "fmin_ghz = 2" in text


def test_record_of_a_missing_command(tmp_path):
    status = devbench.record(tmp_path / "startup" / "ss_hot", "startup at ss_hot", ["no-such-command-here"])
    assert status.startswith("failed:")
    assert devbench.summary(tmp_path) == 1


def test_summary_counts_a_run_with_no_record(tmp_path):
    devbench.record(tmp_path / "bias_tb" / "ff_cold", "dev bias_tb at ff_cold", [sys.executable, "-c", "pass"])
    statuses = [tmp_path / "bias_tb" / "ff_cold" / "status", tmp_path / "vco" / "ff_cold" / "status"]
    assert devbench.summary(tmp_path, statuses) == 1
    assert "| vco | ff_cold | failed: no record of the run |" in (tmp_path / "summary.md").read_text()


def test_summary_of_nothing_fails(tmp_path):
    assert devbench.summary(tmp_path) == 1
    assert Path(tmp_path / "summary.md").exists()

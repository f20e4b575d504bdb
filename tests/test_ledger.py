import json

import pytest

from bafra import ledger


def write_run(root, benches, faults=()):
    for bench, corner, text in benches:
        place = root / "spec" / bench / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text(text)
    (root / "faults").mkdir()
    for fault, bench, corner, text in faults:
        place = root / "faults" / fault / "run" / "spec" / bench / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text(text)
    checks = {"spec": {"seconds": 1200.0}, "faults": {"seconds": 300.0}}
    (root / "report.json").write_text(json.dumps({"checks": checks}))


def test_times_are_read_and_summed(tmp_path):
    write_run(tmp_path, [("vco", "tt", "x = 1\ncpu_s = 500.4\nwall_s = 260\n"),
                         ("vco", "ss", "cpu_s = 610\n"), ("logic", "tt", "failures = 0\n")],
              [("pump_leg_label", "model", "ff", "cpu_s = 120\nwall_s = 125\n")])
    text = ledger.ledger(tmp_path)
    assert "| vco | 500 / 260 | 610 | 1110 |" in text
    assert "| logic | no cpu_s |  | 0 |" in text
    assert "| model | 120 / 125 | 120 |" in text
    assert "Spec check 1200 s wall, faults check 300 s wall, 21 CPU minutes" in text


def test_a_run_without_a_report_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        ledger.ledger(tmp_path)

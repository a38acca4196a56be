import os
import subprocess
import sys

import pytest

from cistermcells import kit
from cistermcells.build import INPUT_ARRAY
from cistermcells.checks import antenna
from cistermcells.library.geometry import Canvas
from cistermcells.library.views import write_views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GARBLED = os.path.join(ROOT, "tests", "cases", "ring_check", "garbled.gds")
GATE_AREA = 0.3 * 0.13  # um2, the nmos below


def _long_gate(path, ratio):
    """An nmos whose gate reaches a Metal1 wire of `ratio` times its gate area."""
    layout = kit.new_layout()
    cell = layout.create_cell("long_gate")
    canvas = Canvas(layout, cell)
    canvas.place("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, 0, 0)

    # gate pad above the channel
    canvas.box(kit.GATPOLY, 0.34, 0.3, 0.47, 1.2)
    canvas.box(kit.GATPOLY, 0.25, 1.0, 0.56, 1.31)
    canvas.box(kit.CONT, 0.325, 1.075, 0.485, 1.235)

    # wire of 0.3 um width
    end = 0.255 + ratio * GATE_AREA / 0.3
    canvas.box(kit.METAL1, 0.255, 1.005, end, 1.305)
    cell.flatten(True)
    layout.write(str(path))
    return str(path)


def test_clean_cell_passes(tmp_path):
    gds = write_views(INPUT_ARRAY, tmp_path / "gds", tmp_path / "spice", tmp_path / "lef")["gds"]
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"))
    assert passed, lines
    assert lines == [f"PASS {gds}: no antenna violation in 31 rules"]


# Ant.b allows 200 times the gate area of Metal1 on a gate without a protection diode.
@pytest.mark.parametrize("ratio, passes", [(190, True), (210, False), (1500, False)])
def test_metal_on_small_gate(tmp_path, ratio, passes):
    gds = _long_gate(tmp_path / "long_gate.gds", ratio)
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"))
    assert passed == passes, lines
    if not passes:
        assert lines[0].startswith(f"FAIL {gds}: ") and "antenna violation(s)" in lines[0]
        assert f"  {gds}: Ant.b_Metal1 1" in lines


def test_missing_file_fails(tmp_path):
    passed, lines = antenna.check_file(str(tmp_path / "absent.gds"), str(tmp_path / "run"))
    assert not passed and lines == [f"FAIL {tmp_path / 'absent.gds'}: no such file"]


def test_garbled_file_fails(tmp_path):
    passed, lines = antenna.check_file(GARBLED, str(tmp_path / "run"))
    assert not passed
    assert lines[0].startswith(f"FAIL {GARBLED}: the antenna deck exited with")


def test_time_out_fails(tmp_path):
    gds = _long_gate(tmp_path / "long_gate.gds", 190)
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"), timeout=0.01)
    assert not passed and "did not finish within 0.01 s" in lines[0]


def test_missing_kit_fails(tmp_path, monkeypatch):
    gds = _long_gate(tmp_path / "long_gate.gds", 190)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"))
    assert not passed and "not found under PDK_ROOT" in lines[0]


def _fake_runner(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_run_drc.py"
    script.write_text(body)
    monkeypatch.setattr(antenna, "runner", lambda: str(script))


def test_deck_without_report_fails(tmp_path, monkeypatch):
    _fake_runner(tmp_path, monkeypatch, f"print({antenna.FINISHED!r})\n")
    gds = _long_gate(tmp_path / "long_gate.gds", 190)
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"))
    assert not passed and "expected one antenna report" in lines[0] and "found 0" in lines[0]


def test_deck_that_stops_early_fails(tmp_path, monkeypatch):
    _fake_runner(tmp_path, monkeypatch, "print('Running antenna checks')\n")
    gds = _long_gate(tmp_path / "long_gate.gds", 190)
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"))
    assert not passed and "did not say that it completed" in lines[0]


# REPORT READER
CATEGORIES = "".join(f"<category><name>{name}</name></category>" for name in antenna.EXPECTED)


def _report(tmp_path, categories, items):
    path = tmp_path / "x_antenna.lyrdb"
    path.write_text(f"<report-database><categories>{categories}</categories><items>{items}</items>"
                    "</report-database>")
    return str(path)


def test_report_counts_items(tmp_path):
    item = "<item><category>'Ant.b_Metal1'</category></item>"
    counts = antenna.read_report(_report(tmp_path, CATEGORIES, item * 2))
    assert counts["Ant.b_Metal1"] == 2 and sum(counts.values()) == 2


@pytest.mark.parametrize("case", ["garbled", "no_items", "rule_missing", "unknown_rule", "absent"])
def test_bad_report_fails(tmp_path, case):
    if case == "garbled":
        path = tmp_path / "x_antenna.lyrdb"
        path.write_text("<report-database><categories>")
        path = str(path)
    elif case == "no_items":
        path = tmp_path / "x_antenna.lyrdb"
        path.write_text(f"<report-database><categories>{CATEGORIES}</categories></report-database>")
        path = str(path)
    elif case == "rule_missing":
        path = _report(tmp_path, CATEGORIES.replace("Ant.b_Metal5", "Ant.x"), "")
    elif case == "unknown_rule":
        path = _report(tmp_path, CATEGORIES, "<item><category>'Ant.z'</category></item>")
    else:
        path = str(tmp_path / "absent.lyrdb")
    with pytest.raises(antenna.CheckError):
        antenna.read_report(path)


def test_command_line(tmp_path):
    clean = write_views(INPUT_ARRAY, tmp_path / "gds", tmp_path / "spice", tmp_path / "lef")["gds"]
    bad = _long_gate(tmp_path / "long_gate.gds", 1500)
    command = [sys.executable, "-m", "cistermcells.checks.antenna", "--run-dir", str(tmp_path / "run")]
    result = subprocess.run(command + [clean], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(command + [clean, bad], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("PASS ") and f"FAIL {bad}: " in result.stdout


def test_exit_status_that_disagrees_with_report_fails(tmp_path, monkeypatch):
    body = (f"import sys\nrun = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
            f"open(run + '/x_antenna.lyrdb', 'w').write("
            f"'<report-database><categories>{CATEGORIES}</categories><items/></report-database>')\n"
            f"print({antenna.FINISHED!r})\nsys.exit(1)\n")
    _fake_runner(tmp_path, monkeypatch, body)
    gds = _long_gate(tmp_path / "long_gate.gds", 190)
    passed, lines = antenna.check_file(gds, str(tmp_path / "run"))
    assert not passed and "exit status 1 disagrees with its report of 0" in lines[0]

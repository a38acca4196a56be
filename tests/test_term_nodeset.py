import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "term", "nodeset.py")
CASE = os.path.join(ROOT, "tests", "cases", "term_nodeset", "power_up.nodeset")


def _run(source, out):
    return subprocess.run([sys.executable, SCRIPT, source, "--label", "a test case", "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


def test_only_pg_amp_schematic_nets_in_both_spellings(tmp_path):
    result = _run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    dut = (tmp_path / "nodeset_dut.inc").read_text().splitlines()
    body = [line for line in dut if not line.startswith("*")]
    assert body == [".nodeset v(xdut.xamp.pc) = 0.4106 v(xdut.xamp_pc) = 0.4106",
                    ".nodeset v(xdut.xamp.vtail) = 0.3021 v(xdut.xamp_vtail) = 0.3021"]
    ratio = (tmp_path / "nodeset_ratio.inc").read_text()
    assert "v(xgoc.xamp_pc) = 0.4106" in ratio and "v(xconv.xamp.vtail) = 0.3021" in ratio
    assert "a test case" in dut[0]


def test_decks_include_the_committed_nodesets():
    with open(os.path.join(ROOT, "benches", "term", "nodeset_dut.inc")) as stream:
        lines = [line for line in stream if line.startswith(".nodeset")]
    assert len(lines) >= 20
    for deck in ("term_response.cir", "term_offset.cir"):
        with open(os.path.join(ROOT, "benches", "term", deck)) as stream:
            assert "benches/term/nodeset_dut.inc" in stream.read()
    with open(os.path.join(ROOT, "benches", "term", "term_offset_ratio.cir")) as stream:
        assert "benches/term/nodeset_ratio.inc" in stream.read()


@pytest.mark.parametrize("text, message", [
    (".nodeset v(xdut.pc) = high\n", "can't read"),
    (".nodeset v(vdd) = 1.2\n", "no nodeset of the amplifier's own nets"),
])
def test_garbled_or_empty_source_fails(tmp_path, text, message):
    source = tmp_path / "bad.nodeset"
    source.write_text(text)
    result = _run(source, tmp_path)
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "nodeset_dut.inc").exists()


def test_missing_source_fails(tmp_path):
    result = _run(tmp_path / "none.nodeset", tmp_path)
    assert result.returncode != 0

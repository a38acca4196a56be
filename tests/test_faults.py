import os
import re
import shutil
import subprocess
import sys

import pytest

from cistermcells.blocks import pg_amp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "amp_load_missized.patch")
CAP_FAULT = os.path.join(ROOT, "tests", "faults", "integrating_cap_short.patch")
CONFIGURATION = os.path.join(ROOT, "signoff", "goc_term.toml")


def patched_copy(tmp_path, fault=FAULT):
    """A copy of the repository without build output, and patch's result of applying the fault to it."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "repository"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", fault], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    return copy, applied


@pytest.mark.parametrize("fault", [FAULT, CAP_FAULT])
def test_fault_says_it_is_a_deliberate_test_bug(fault):
    first = open(fault).read().splitlines()[0]
    assert first.startswith("Deliberate test bug, never to be applied to the product")


@pytest.mark.parametrize("name, row", [("amp_load_missized", "amp_dc_gain"),
                                       ("integrating_cap_short", "magnitude_error")])
def test_fault_is_listed_for_the_signoff(name, row):
    text = open(CONFIGURATION).read()
    entries = [entry for entry in text.split("[[fault]]")[1:] if f'name = "{name}"' in entry]
    assert len(entries) == 1
    assert re.search(rf'^patch = "tests/faults/{name}\.patch"$', entries[0], re.M)
    assert re.search(rf'^fails = "spec:{row}"$', entries[0], re.M)


def test_fault_touches_only_the_load():
    lines = open(FAULT).read().splitlines()
    removed = [line for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert [line for line in lines if line.startswith("+++ ")] == ["+++ b/cistermcells/blocks/pg_amp.py"]
    assert len(removed) == len(added) == 1
    assert removed[0].replace("segments=8", "segments=10", 1)[1:] == added[0][1:]


def test_fault_applies_to_a_copy(tmp_path):
    copy, applied = patched_copy(tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "cistermcells" / "blocks" / "pg_amp.py").read_text() != open(
        os.path.join(ROOT, "cistermcells", "blocks", "pg_amp.py")).read()


def test_fault_makes_the_load_a_quarter_longer(tmp_path):
    copy, applied = patched_copy(tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code = "from cistermcells.blocks.pg_amp import LOAD\nprint(LOAD.segments, repr(LOAD.ohms()))\n"
    result = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stderr
    segments, ohms = result.stdout.split()
    assert int(segments) == 10
    assert float(ohms) / pg_amp.LOAD.ohms() == pytest.approx(1.25, rel=1e-12)


# C2 ONE UNIT SHORT
def test_cap_fault_touches_only_the_count_of_c2_and_its_comment():
    lines = open(CAP_FAULT).read().splitlines()
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert [line for line in lines if line.startswith("+++ ")] == ["+++ b/cistermcells/blocks/goc_term.py"]
    assert len(removed) == len(added) == 2
    assert removed[1].replace('("c2", UNITS.c2)', '("c2", UNITS.c2 - 1)', 1) == added[1]
    assert added[0].startswith("#") and "C2 one unit short of Ch" in added[0]


def test_cap_fault_leaves_c2_one_unit_short_of_ch(tmp_path):
    copy, applied = patched_copy(tmp_path, CAP_FAULT)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code = ("from cistermcells.blocks.goc_term import GOC_TERM, ARRAY\n"
            "counts = dict(ARRAY.capacitors)\n"
            "print(counts['c2'], counts['ch'], 'c2x48' in GOC_TERM.spice())\n")
    result = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["48", "49", "True"]

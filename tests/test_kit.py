import os
import subprocess
import sys

from cistermcells import kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_pcells_load_in_processes_side_by_side():
    # signoff builds its faults side by side; before load_pcells gave the kit's import a
    # directory of its own, one of six such loads failed on the kit's shared temp file
    code = "from cistermcells import kit; kit.load_pcells(); print('loaded')"
    runs = [subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT) for _ in range(8)]
    outputs = [run.communicate(timeout=300)[0] for run in runs]
    failed = [out for run, out in zip(runs, outputs) if run.returncode != 0 or "loaded" not in out]
    assert not failed, failed[0]


def test_pcells_load_leaves_tempdir_as_it_was():
    saved = kit.tempfile.tempdir
    kit.load_pcells()
    assert kit.tempfile.tempdir == saved

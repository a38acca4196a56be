import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


class Ngspice:
    """Batch ngspice runs with the kit's models and its .spiceinit, in the deck's own folder."""

    def __init__(self):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        from cistermcells import kit
        self.kit = kit.pdk_root()
        self.models = os.path.join(self.kit, "libs.tech", "ngspice", "models")

    def run(self, deck, timeout=120):
        """Runs deck (a path) with cwd at its folder; returns the finished process."""
        folder = os.path.dirname(os.path.abspath(deck))
        shutil.copy(os.path.join(self.kit, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
        return subprocess.run(["ngspice", "-b", os.path.basename(deck)], capture_output=True, text=True,
                              timeout=timeout, cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"))


@pytest.fixture
def ngspice():
    return Ngspice()

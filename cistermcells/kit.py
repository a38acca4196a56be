import os
import shutil
import sys
import tempfile

KIT = "ihp-sg13g2"
DBU = 0.001  # um per database unit
GRID = 0.005  # layout grid in um

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
METAL2_PIN = (10, 2)
TRANS = (26, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
EMWIND = (33, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_LABEL = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_LABEL = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_LABEL = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_LABEL = (134, 25)
MIM = (36, 0)
VMIM = (129, 0)
TEXT = (63, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}
LABELS = {"Metal1": METAL1_LABEL, "Metal2": METAL2_LABEL, "Metal3": METAL3_LABEL,
          "Metal4": METAL4_LABEL, "Metal5": METAL5_LABEL, "TopMetal1": TOPMETAL1_LABEL,
          "TopMetal2": TOPMETAL2_LABEL}
VIAS = {("Metal1", "Metal2"): VIA1, ("Metal2", "Metal3"): VIA2, ("Metal3", "Metal4"): VIA3,
        ("Metal4", "Metal5"): VIA4, ("Metal5", "TopMetal1"): TOPVIA1}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise RuntimeError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit: {kit!r} is not supported; the library draws only {KIT}")


def load_pcells():
    """Import klayout.db with the kit's SG13_dev PCell library registered."""
    python = os.path.join(pdk_root(), "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import klayout.db as db

    if "sg13g2_pycell_lib" not in sys.modules:
        # The kit's library writes its preprocessed pnpMPA module to the one path
        # tempfile.gettempdir()/pnpMPA_code_pre.py and removes it after loading, so two
        # builds at once (signoff builds its faults side by side) can remove each other's
        # file.  The import gets a directory of this process's own.
        shared, private = tempfile.tempdir, tempfile.mkdtemp(prefix="cistermcells-pcells-")
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)

    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not load")
    return db


def new_layout():
    db = load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def on_grid(value, grid=GRID):
    return abs(round(value / grid) * grid - value) < 1e-9

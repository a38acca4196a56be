import argparse
import glob
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from .. import kit

TIMEOUT = 600  # s for one layout; the deck takes about 4 s on a library cell
# Categories that every report of the kit's antenna deck holds, whatever the layout.
EXPECTED = ("Ant.a", "Ant.b_Metal1", "Ant.b_Metal5", "Ant.b_TopMetal2", "Ant.c", "Ant.d_Via1")
FINISHED = "Completed running Antenna checks"


class CheckError(Exception):
    pass


def runner():
    try:
        root = kit.pdk_root()
    except RuntimeError as error:
        raise CheckError(str(error)) from None
    path = os.path.join(root, "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(path):
        raise CheckError(f"the kit's DRC runner is missing ({path})")
    return path


def read_report(path):
    """Violation count per rule from a KLayout report database of the antenna deck."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the report {path} ({error})") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise CheckError(f"{path} is not a report database with categories and items")
    counts = {category.findtext("name"): 0 for category in categories}
    missing = [name for name in EXPECTED if name not in counts]
    if missing:
        raise CheckError(f"{path} lacks the antenna rules {', '.join(missing)}")
    for item in items:
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise CheckError(f"{path} has an item of the unknown rule {name!r}")
        counts[name] += 1
    return counts


def run_deck(gds, run_dir, timeout=TIMEOUT):
    """Run the kit's antenna deck on one layout; returns the violation count per rule."""
    if not os.path.isfile(gds):
        raise CheckError("no such file")
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*_antenna.lyrdb")):
        os.remove(old)
    command = [sys.executable, runner(), f"--path={os.path.abspath(gds)}", f"--run_dir={run_dir}",
               "--antenna_only"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"the antenna deck did not finish within {timeout} s") from None
    # The runner exits with 1 both when it finds violations and when it fails.
    output = result.stdout + result.stderr
    if result.returncode not in (0, 1) or FINISHED not in output:
        if result.returncode == 0:
            raise CheckError("the antenna deck did not say that it completed")
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise CheckError(f"the antenna deck exited with {result.returncode} ({last[0]})")
    reports = glob.glob(os.path.join(run_dir, "*_antenna.lyrdb"))
    if len(reports) != 1:
        raise CheckError(f"expected one antenna report in {run_dir}, found {len(reports)}")
    counts = read_report(reports[0])
    if (result.returncode == 1) != (sum(counts.values()) > 0):
        raise CheckError(f"the deck's exit status {result.returncode} disagrees with its report of "
                         f"{sum(counts.values())} violation(s)")
    return counts


def check_file(gds, run_dir, timeout=TIMEOUT):
    """Whether the layout has no antenna violation, and the report lines."""
    try:
        counts = run_deck(gds, run_dir, timeout)
    except CheckError as error:
        return False, [f"FAIL {gds}: {error}"]
    violated = {name: count for name, count in counts.items() if count}
    if violated:
        lines = [f"FAIL {gds}: {sum(violated.values())} antenna violation(s)"]
        lines += [f"  {gds}: {name} {count}" for name, count in sorted(violated.items())]
        return False, lines
    return True, [f"PASS {gds}: no antenna violation in {len(counts)} rules"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna rules on built layouts.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--run-dir", default="build/antenna")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        name = os.path.splitext(os.path.basename(path))[0]
        passed, lines = check_file(path, os.path.join(args.run_dir, name))
        print("\n".join(lines))
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

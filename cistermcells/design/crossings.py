import argparse
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass

from .report import table

COMMAND = "python -m cistermcells.design.crossings"
WIDTH = 100  # of the document's paragraphs
OUTPUT_SENSITIVITY = 0.12  # mV/nA, the plan's shift of the cell's output per DC current out of X, 20 fF units

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FOLDER = re.compile(rf"(?P<corner>.+)_temp_(?P<temp>{NUMBER})_vdd_(?P<vdd>{NUMBER})")
FIGURE = re.compile(r"(\w+)\s*=\s*(.*)")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Column:
    title: str
    bench: str
    figure: str
    digits: int
    needs_bound: bool = True  # the configuration must bound it

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"


COLUMNS = (
    Column("gain", "amp_gain", "gain", 2),
    Column("settle (ns)", "amp_settle", "settle_ns", 2),
    Column("X residual (%)", "amp_xcurrent", "x_residual_pct", 2),
    Column("base current at X (nA)", "amp_xcurrent", "x_base_na", 1, needs_bound=False),
    Column("net current into X (nA)", "amp_xcurrent", "x_net_na", 2, needs_bound=False),
    Column("phase margin (deg)", "amp_loop", "phase_margin_deg", 2),
    Column("start-up ratio", "amp_startup", "startup_ptat_ratio", 3),
)
BENCHES = tuple(dict.fromkeys(column.bench for column in COLUMNS))
NET_CURRENT = "amp_xcurrent.x_net_na"
SHIFT_TITLE = "cell output shift (mV)"


@dataclass(frozen=True, order=True)
class Crossing:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


@dataclass(frozen=True)
class Run:
    log: str
    figures: dict
    messages: tuple  # lines that are neither figures nor comments

    def reason(self):
        if self.messages:
            return f"the bench printed {self.messages[-1]!r}"
        return "command.log holds neither it nor an error line"


@dataclass(frozen=True)
class Bound:
    low: float = None
    high: float = None
    rows: tuple = ()

    @property
    def exists(self):
        return self.low is not None or self.high is not None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def __str__(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return "bound " + ", ".join(parts) if parts else "no bound"


@dataclass(frozen=True)
class Miss:
    crossing: Crossing
    column: Column
    value: float  # None where the run printed none
    reason: str
    bound: Bound


# RUNS
def parse_folder(name, path):
    match = FOLDER.fullmatch(name)
    if not match:
        raise CrossingError(f"{path}: the folder name is not CORNER_temp_T_vdd_V")
    return Crossing(match["corner"], float(match["temp"]), float(match["vdd"]))


def read_log(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing") from None
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path}: {error}") from None

    figures, messages = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            messages.append(line)
            continue
        name, field = match.groups()
        if name in figures:
            raise CrossingError(f"{path}: {name} is printed twice")
        if not re.fullmatch(NUMBER, field) or not math.isfinite(float(field)):
            raise CrossingError(f"{path}: {name} = {field!r} is not a number")
        figures[name] = float(field)
    return Run(path, figures, tuple(messages))


def collect(folders):
    """{crossing: {bench: Run}} of every run of the table's benches under the folders' spec/."""
    runs, places = {}, {}
    for folder in folders:
        spec = os.path.join(folder, "spec")
        if not os.path.isdir(spec):
            raise CrossingError(f"{folder} holds no spec folder")
        found = 0
        for bench in BENCHES:
            bench_folder = os.path.join(spec, bench)
            if not os.path.isdir(bench_folder):
                continue
            for name in sorted(os.listdir(bench_folder)):
                path = os.path.join(bench_folder, name)
                if not os.path.isdir(path):
                    continue
                crossing = parse_folder(name, path)
                if (crossing, bench) in places:
                    raise CrossingError(f"{path} and {places[crossing, bench]} are both {bench} at {crossing}")
                places[crossing, bench] = path
                runs.setdefault(crossing, {})[bench] = read_log(os.path.join(path, "command.log"))
                found += 1
        if not found:
            raise CrossingError(f"{spec} holds no run of {', '.join(BENCHES)}")

    for crossing, benches in runs.items():
        missing = [bench for bench in BENCHES if bench not in benches]
        if missing:
            raise CrossingError(f"{crossing}: no run folder of {', '.join(missing)}, though other benches have one")
    return runs


# BOUNDS
def read_rows(path, parents=(), seen=None):
    """(file, row) of every [[spec]] row of a signoff configuration and the files it includes. Include
    paths are taken from the current folder, the repository's root, as signoff takes them."""
    seen = [] if seen is None else seen
    real = os.path.realpath(path)
    if real in parents:
        raise CrossingError(f"{path} includes itself")
    if real in seen:
        return []
    seen.append(real)
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None

    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise CrossingError(f"{path}: include is neither a path nor a list of paths")
    rows = []
    for other in included:
        rows += read_rows(other, parents + (real,), seen)

    spec = config.get("spec", [])
    if not isinstance(spec, list) or not all(isinstance(row, dict) for row in spec):
        raise CrossingError(f"{path}: spec is not an array of tables")
    return rows + [(path, row) for row in spec]


def read_bounds(path):
    """{bench.figure: Bound} of the table's figures, the tightest of the rows without samples."""
    keys = {column.key for column in COLUMNS}
    bounds = {}
    for source, row in read_rows(path):
        figure = row.get("figure")
        if "samples" in row or figure not in keys:
            continue
        limits = {}
        for side in ("min", "max"):
            value = row.get(side)
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrossingError(f"{source}: row {row.get('name', figure)}: {side} {value!r} is not a number")
            limits[side] = float(value)
        old = bounds.get(figure, Bound())
        low = max((v for v in (old.low, limits.get("min")) if v is not None), default=None)
        high = min((v for v in (old.high, limits.get("max")) if v is not None), default=None)
        bounds[figure] = Bound(low, high, old.rows + (str(row.get("name", figure)),))

    unbound = [column.key for column in COLUMNS if column.needs_bound and not bounds.get(column.key, Bound()).exists]
    if unbound:
        raise CrossingError(f"{path}: no row without samples bounds {', '.join(unbound)}")
    return bounds


# TABLE
def judge(runs, bounds):
    """Misses in table order: figures outside their bound and figures that no run printed."""
    misses = []
    for crossing in sorted(runs):
        for column in COLUMNS:
            run = runs[crossing][column.bench]
            bound = bounds.get(column.key, Bound())
            value = run.figures.get(column.figure)
            if value is None:
                misses.append(Miss(crossing, column, None, run.reason(), bound))
            elif bound.exists and not bound.holds(value):
                misses.append(Miss(crossing, column, value, "", bound))
    return misses


def escape(text):
    """Text with its reStructuredText markup characters made literal."""
    return re.sub(r"([\\`*|])|_(?!\w)", lambda match: "\\" + match.group(0), text)


def paragraph(text):
    return textwrap.fill(text, WIDTH)


def document(runs, bounds, misses, config, label=None):
    missed = {(miss.crossing, miss.column.key) for miss in misses}
    rows = []
    for crossing in sorted(runs):
        cells = [escape(str(crossing))]
        for column in COLUMNS:
            value = runs[crossing][column.bench].figures.get(column.figure)
            cell = "no value" if value is None else f"{value:.{column.digits}f}"
            cells.append(f"**{cell}**" if value is not None and (crossing, column.key) in missed else cell)
            if column.key == NET_CURRENT:
                cells.append("no value" if value is None else f"{value * OUTPUT_SENSITIVITY:.2f}")
        rows.append(cells)
    header = ["crossing"]
    for column in COLUMNS:
        header.append(column.title)
        if column.key == NET_CURRENT:
            header.append(SHIFT_TITLE)

    bounded = [column for column in COLUMNS if bounds.get(column.key, Bound()).exists]
    unbounded = [column.title for column in COLUMNS if column not in bounded]
    opening = f"The figures below come from the runs of {escape(label)}. " if label else ""
    text = [
        f".. Generated by {COMMAND}; do not edit by hand.",
        "",
        paragraph(f"{opening}Each row is one crossing of a corner with a temperature and a supply, run by signoff "
                  f"sim with nominal devices. The bounds are those of the rows without samples in {escape(config)} "
                  "and the files it includes, the tightest where rows differ:"),
        "",
    ]
    for column in bounded:
        names = bounds[column.key].rows
        text.append(f"- {column.title} ({column.key}), {bounds[column.key]} ({'row' if len(names) == 1 else 'rows'} "
                    f"{escape(', '.join(names))})")
    closing = ("A figure outside its bound is set in bold, and a run that printed no figure shows no value. "
               "Both count as misses.")
    if unbounded:
        closing += f" No row bounds the {' and the '.join(unbounded)}, so they are reported only."
    closing += (f" The cell output shift is the net current into X times {OUTPUT_SENSITIVITY:g} mV/nA, the "
                "plan's sensitivity of the termination's output to a DC current out of X with 20 fF units.")
    text += ["", paragraph(closing), ""]
    text += table(header, rows)
    if misses:
        text.append(f"{len(misses)} figure misses:" if len(misses) == 1 else f"{len(misses)} figures miss:")
        text.append("")
        for miss in misses:
            where = f"- {escape(str(miss.crossing))}, {miss.column.key}:"
            if miss.value is None:
                text.append(f"{where} no value ({escape(miss.reason)}), {miss.bound}")
            else:
                text.append(f"{where} {miss.value:g}, {miss.bound}")
    else:
        text.append("Every figure is present and inside its bound.")
    text.append("")
    return "\n".join(text)


def write(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w") as stream:
        stream.write(text)
    os.replace(partial, path)


# COMMAND
def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Table of pg_amp's figures at the corner crossings, from the "
                                                 "folders of signoff sim runs, against the configuration's bounds.")
    parser.add_argument("runs", nargs="+", metavar="RUNS_DIR", help="--out folder of a signoff sim run")
    parser.add_argument("--config", required=True, help="signoff configuration that holds the bounds")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--label", help="what the runs are of, such as a commit")
    options = parser.parse_args(arguments)
    try:
        bounds = read_bounds(options.config)
        runs = collect(options.runs)
        misses = judge(runs, bounds)
        text = document(runs, bounds, misses, options.config, options.label)
    except CrossingError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    write(options.out, text)
    empty = sum(miss.value is None for miss in misses)
    if misses:
        print(f"{len(runs)} crossings: {len(misses)} misses, {empty} of them without a value; see {options.out}")
        return 1
    print(f"{len(runs)} crossings: every figure present and inside its bound; see {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

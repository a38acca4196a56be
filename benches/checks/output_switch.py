import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from cistermcells.library import SwitchPair  # noqa: E402
from cistermcells.measure.response import point_error, tone_response  # noqa: E402
from cistermcells.measure.term import (DC_PERIODS, DISCARDED, FITTED, PERIOD, SAMPLE, TONE_PERIODS,  # noqa: E402
                                      TONES, VCMO)
from cistermcells.measure.waveform import read_wrdata  # noqa: E402

SIZES = (
    ("4/8", SwitchPair(kind="cmos", wn=4.0, wp=8.0)),
    ("8/16", SwitchPair(kind="cmos", wn=8.0, wp=16.0, fingers=2)),
    ("16/32", SwitchPair(kind="cmos", wn=16.0, wp=32.0, fingers=4)),
    ("32/64", SwitchPair(kind="cmos", wn=32.0, wp=64.0, fingers=8)),
)
REFERENCE = "8/16"
PERIODS = 30
FIRST_JUDGED = 10  # periods before this one still carry the start-up
TAIL = 2.5e-9  # fitted window before the read instant
HELD = 30e-9  # phase 2 held on this long past its normal end
EXTRA_CHARGE = 50e-15
WORKERS = 3

# CLOCK EDGES WITHIN A PERIOD (benches/term/clocks.inc)
P1E_OPENS = PERIOD / 2 - 0.45e-9
P2E_CLOSES = PERIOD / 2 + 0.2e-9  # the first switch of phase 2
P2_OPENS = PERIOD - 0.2e-9  # s3o
P1E_CLOSES = PERIOD + 0.2e-9  # the first switch of phase 1
CHARGE_WINDOW = (P2_OPENS - 0.05e-9, P1E_CLOSES - 0.05e-9)

VECTORS = "v(vin) v(out) v(xdut.c3o) i(v.xdut.vprobe_c3o) i(v.xdut.vprobe_out)"
CLOCKS = ("Vp1 ", "Vp1n ", "Vp1e ", "Vp1en ", "Vp2 ", "Vp2n ", "Vp2e ", "Vp2en ")


# DECKS
def with_control(run_sp, control, before=()):
    """run.sp of signoff with its control section replaced, and lines put before it."""
    head, rest = run_sp.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    return head + "".join(line + "\n" for line in before) + ".control\nset num_threads=1\n" + control + ".endc" + tail


def transient(stop, vectors):
    # the times are written out in full because $& gives ngspice's numbers only six digits
    step = PERIOD / 100
    return f"""set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4
tran {step:.17g} {stop:.17g} 0 {step:.17g}
wrdata tones.txt {vectors}
"""


def full_control(run_sp):
    """The deck's own control section with the stop times of its runs written out in full."""
    control = run_sp.split(".control", 1)[1].split(".endc", 1)[0]
    lines, stop = [], None
    for line in control.strip("\n").splitlines():
        length = re.fullmatch(r"let stop = (\d+)\*period(?: \+ ([\d.]+)n)?", line.strip())
        if length:
            stop = int(length.group(1)) * PERIOD + float(length.group(2) or 0) * 1e-9
            continue
        if line.strip() == "tran $&step $&stop 0 $&step":
            step = PERIOD / 100
            line = f"tran {step:.17g} {stop:.17g} 0 {step:.17g}"
        elif line.strip() == "set num_threads=1":
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def operating_point_deck(run_sp):
    return with_control(run_sp, "option method=gear reltol=1e-4\ntran 1p 1p 0 1p\nset filetype=ascii\nwrite op.raw\n")


def held_nodes(run_sp):
    return {name.lower() for line in run_sp.splitlines() if line.lower().startswith(".ic ")
            for name in re.findall(r"v\([^)]*\)", line, flags=re.IGNORECASE)}


def nodesets(path, held):
    """.nodeset lines of every named node at the first point of an ascii raw file, less those held."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
    first = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[first:first + count]]
    start = lines.index("Values:") + 1
    values = " ".join(lines[start:start + count]).split()[1:count + 1]
    return [f".nodeset {name}={value}" for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name and name not in held]


def held_clocks(run_sp, period):
    """run.sp whose clocks stop in phase 2 of the given period: each pulse source runs that many pulses,
    and a step in series with it then keeps the level it had reached."""
    lines = []
    for line in run_sp.splitlines():
        if line.startswith(CLOCKS):
            name, node, ground, wave = line.split(None, 3)
            low, high, delay, rise, fall, width, repeat = wave[len("pulse("):-1].split()
            inner = [word.strip("{}") for word in (low, high, delay)]
            lines.append(f"{name} {node} {node}_hold "
                         f"pulse({low} {high} {delay} {rise} {fall} {width} {repeat} {period})")
            lines.append(f"{name}_hold {node}_hold {ground} pulse(0 {{({inner[1]})-({inner[0]})}} "
                         f"{{({inner[2]})+{period}*tclk}} {rise} {fall} 1 2)")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def switch_deck(run_sp, switch):
    """Capacitance of the switch alone at out, closed (phase 2, c3o free) and open (c3o held), and its
    resistance when closed at 0.5, 0.6 and 0.7 V."""
    head = run_sp.split(".include cells.spice", 1)[0]
    return head + f""".include cells.spice
Vhigh high 0 {{vdd}}
Von out_on 0 dc {VCMO} ac 1
Xon c3o_on out_on high 0 0 high {switch.name}
Voff out_off 0 dc {VCMO} ac 1
Vheld c3o_off 0 {VCMO}
Xoff c3o_off out_off 0 high 0 high {switch.name}
Vlevel level 0 dc {VCMO}
Vdelta across level dc 1m
Xron level across high 0 0 high {switch.name}
.control
ac lin 1 1e6 1e6
let closed = -imag(i(von))/(2*pi*1e6)
let open = -imag(i(voff))/(2*pi*1e6)
echo "closed = $&closed"
echo "open = $&open"
dc vlevel 0.5 0.7 0.1
let ron = -1m/i(vdelta)
echo "ron = $&ron"
.endc
.end
"""


def variant_cells(cells, switch=None, charge_node=None):
    """cells.spice with s3o in series with 0 V probes, made of switch (an ideal switch if None), and a
    charge of EXTRA_CHARGE pushed into charge_node as s3o opens, if one is named."""
    lines = cells.splitlines()
    row = next(i for i, line in enumerate(lines) if line.startswith("Xs3o "))
    if switch is None:
        element = ["Ss3o c3o_probe out_probe p2 0 ideal_switch",
                   ".model ideal_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12"]
    else:
        element = [f"Xs3o c3o_probe out_probe p2 p2n vss vdd {switch.name}"]
    probes = ["Vprobe_c3o c3o c3o_probe 0", "Vprobe_out out out_probe 0"]
    if charge_node:
        current = EXTRA_CHARGE / 0.05e-9
        probes.append(f"Iextra 0 {charge_node} pulse(0 {current:g} {{tclk-0.2n}} 1p 1p 0.05n {{tclk}})")
    lines[row:row + 1] = element + probes
    text = "\n".join(lines) + "\n"
    if switch is not None and f".subckt {switch.name} " not in text:
        where = text.index(".subckt goc_term ")
        text = text[:where] + switch.spice() + "\n" + text[where:]
    return text


def variants():
    """(name, switch, charge node) of every tone run: the sizes, an ideal s3o, and two charge tests."""
    runs = [(label, switch, None) for label, switch in SIZES]
    reference = dict(SIZES)[REFERENCE]
    runs.append(("ideal", None, None))
    runs.append((f"{REFERENCE} +q out", reference, "out"))
    runs.append((f"{REFERENCE} +q c3o", reference, "c3o"))
    return runs


def folder_name(name):
    return name.replace("/", "_").replace(" +q ", "_q_")


def write(folder, name, text, spiceinit=None, cells=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as stream:
        stream.write(text)
    if spiceinit:
        shutil.copy(spiceinit, folder)
    if cells is not None:
        with open(os.path.join(folder, "cells.spice"), "w") as stream:
            stream.write(cells)


def run(job):
    folder, deck = job
    start = time.time()
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    # the study's runs write tones.txt and the whole deck's run writes response.txt
    written = any(os.path.isfile(os.path.join(folder, name)) for name in ("tones.txt", "response.txt"))
    if result.returncode or (deck == "run.sp" and not written):
        raise SystemExit(f"{folder}/{deck}: ngspice failed, see {log}")
    return (time.time() - start) / 60


def run_all(jobs, target):
    """Runs the jobs and notes the minutes of each in target/minutes.txt."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        minutes = dict(zip(jobs, pool.map(run, jobs)))
    with open(os.path.join(target, "minutes.txt"), "a") as stream:
        for (folder, deck), spent in minutes.items():
            stream.write(f"{os.path.join(folder, deck)} {spent:.3f}\n")
    return minutes


def noted_minutes(target):
    minutes = {}
    path = os.path.join(target, "minutes.txt")
    if os.path.isfile(path):
        with open(path) as stream:
            for line in stream:
                name, spent = line.split()
                minutes[os.path.split(name)] = float(spent)
    return minutes


# FIGURES
def tail_fit(t, v, read):
    """a, b and tau of v = a + b exp(-(t - read) / tau) over the window TAIL before read, by least
    squares on a grid of tau. b is the error left at the read instant."""
    inside = (t > read - TAIL) & (t < read)
    times = np.concatenate(([read - TAIL], t[inside], [read])) - read
    values = np.interp(times + read, t, v)
    best = None
    for tau in np.geomspace(0.1e-9, 30e-9, 1200):
        basis = np.column_stack((np.ones_like(times), np.exp(-times / tau)))
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    residual, tau, (a, b) = best
    return a, b, tau, np.sqrt(residual / times.size)


def integral(t, values, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    points = np.interp(times, t, values)
    return float(np.sum((points[1:] + points[:-1]) * np.diff(times)) / 2)


def tone_figures(folder, periods):
    data = read_wrdata(os.path.join(folder, "tones.txt"))
    t, out, c3o = data["time"], data["v(out)"], data["v(xdut.c3o)"]
    starts = np.arange(periods) * PERIOD
    reads = np.interp(starts + SAMPLE, t, out)
    moves = reads - np.interp(starts + P2E_CLOSES - 0.05e-9, t, out)
    fits = [tail_fit(t, out, start + SAMPLE) for start in starts]

    # the switch gives charge to a node where the current through its probe is negative
    charges = {node: -np.array([integral(t, data[f"i(v.xdut.vprobe_{node})"], start + CHARGE_WINDOW[0],
                                         start + CHARGE_WINDOW[1]) for start in starts])
               for node in ("out", "c3o")}

    # C3's charge is fixed when s3r opens on p1e, with c3o where s3v has brought it by then
    residual = np.interp(starts + P1E_OPENS, t, c3o) - VCMO
    return {"reads": reads, "moves": moves, "fits": fits, "charges": charges, "residual": residual}


def held_figures(folder, period):
    """Read value, settled value at the end of the held phase 2, and the drift over its last 10 ns."""
    data = read_wrdata(os.path.join(folder, "tones.txt"))
    t, out = data["time"], data["v(out)"]
    end = period * PERIOD + PERIOD + HELD
    read, settled, earlier = np.interp([period * PERIOD + SAMPLE, end, end - 10e-9], t, out)
    return read, settled, settled - earlier


def switch_figures(folder):
    figures = {}
    with open(os.path.join(folder, "switch.log")) as stream:
        for line in stream:
            words = line.strip().strip('"').split()
            if len(words) >= 3 and words[0] in ("closed", "open", "ron") and words[1] == "=":
                figures[words[0]] = [float(word) for word in words[2:]]
    return figures


def whole_deck_figures(folder):
    """Errors of |H| at dc and the tones in percent, the phase error at 2.35 MHz in degrees, and how far
    each dc level still moved between its last two groups of 8 reads, in uV, from the deck's one run."""
    data = read_wrdata(os.path.join(folder, "response.txt"))
    measured = tone_response(data["time"], data["v(vin)"], data["v(out)"], TONES, PERIOD, SAMPLE, DISCARDED,
                             FITTED)
    t = data["time"]
    instants = np.arange(int((t[-1] - SAMPLE) / PERIOD + 1e-6) + 1) * PERIOD + SAMPLE
    reads = {vector: np.interp(instants, t, data[vector]) for vector in ("v(vin)", "v(out)")}
    levels, drifts = [], []
    for first in (TONE_PERIODS, TONE_PERIODS + DC_PERIODS):
        segment = {vector: values[first:first + DC_PERIODS] for vector, values in reads.items()}
        levels.append({vector: values[-8:].mean() for vector, values in segment.items()})
        drifts.append((segment["v(out)"][-8:].mean() - segment["v(out)"][-16:-8].mean()) * 1e6)
    gain = (levels[0]["v(out)"] - levels[1]["v(out)"]) / (levels[0]["v(vin)"] - levels[1]["v(vin)"])
    points = [(0.0, gain)] + list(zip(TONES, measured))
    magnitudes = [point_error(frequency, value)[0] for frequency, value in points]
    return magnitudes, point_error(TONES[1], measured[1])[1], drifts


# STUDY
def main():
    parser = argparse.ArgumentParser(description="Sizes of s3o in goc_term, run on a copy of a signoff run folder "
                                                 "of term_response.")
    parser.add_argument("source", help="signoff run folder holding run.sp and cells.spice")
    parser.add_argument("target", help="folder for the variants")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--full", nargs="*", default=[], metavar="SIZE",
                        help="sizes (as 8/16) to run through the whole deck as well, for the tone response")
    parser.add_argument("--report-only", action="store_true", help="read the runs already in target")
    args = parser.parse_args()
    periods, target = args.periods, args.target

    with open(os.path.join(args.source, "run.sp")) as stream:
        run_sp = stream.read()
    with open(os.path.join(args.source, "cells.spice")) as stream:
        cells = stream.read()
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit")
    runs = variants()
    sizes = [label for label, _ in SIZES] + ["ideal"]

    # operating point
    # Unaided, the transient's operating point at ss_cold failed for some sizes of s3o (4/8 and 16/32), so
    # every run is given that of the unchanged cell as nodesets. s3o is open there in every variant.
    folder = os.path.join(target, "op")
    if not args.report_only:
        if os.path.isfile(os.path.join(target, "minutes.txt")):
            os.remove(os.path.join(target, "minutes.txt"))
        write(folder, "op.sp", operating_point_deck(run_sp), spiceinit, cells)
        run((folder, "op.sp"))
    guesses = nodesets(os.path.join(folder, "op.raw"), held_nodes(run_sp))

    # tone runs and the switch alone
    jobs = []
    for name, switch, charge_node in runs:
        folder = os.path.join(target, folder_name(name))
        jobs.append((folder, "run.sp"))
        if switch is not None and charge_node is None:
            jobs.append((folder, "switch.sp"))
        if args.report_only:
            continue
        write(folder, "run.sp", with_control(run_sp, transient(periods * PERIOD, VECTORS), guesses), spiceinit,
              variant_cells(cells, switch, charge_node))
        if switch is not None and charge_node is None:
            write(folder, "switch.sp", switch_deck(run_sp, switch))
    if not args.report_only:
        run_all(jobs, target)
    figures = {name: tone_figures(os.path.join(target, folder_name(name)), periods) for name, _, _ in runs}

    # phase 2 held in the periods of the largest rise and fall
    judged = list(range(FIRST_JUDGED, periods))
    moves = figures[REFERENCE]["moves"]
    chosen = [max(judged, key=lambda k: moves[k]), min(judged, key=lambda k: moves[k])]
    jobs = []
    for name, switch, charge_node in runs:
        if charge_node is not None:
            continue
        for k in chosen:
            folder = os.path.join(target, folder_name(name), f"held{k}")
            jobs.append((folder, "run.sp"))
            if args.report_only:
                continue
            deck = with_control(held_clocks(run_sp, k), transient((k + 1) * PERIOD + HELD, "v(out)"), guesses)
            write(folder, "run.sp", deck, spiceinit, variant_cells(cells, switch))

    # whole deck, run with the held phases
    full = {label: switch for label, switch in SIZES + (("ideal", None),) if label in args.full}
    for label, switch in full.items():
        folder = os.path.join(target, folder_name(label), "full")
        jobs.append((folder, "run.sp"))
        if not args.report_only:
            write(folder, "run.sp", with_control(run_sp, full_control(run_sp), guesses), spiceinit,
                  variant_cells(cells, switch))
    if not args.report_only:
        run_all(jobs, target)
    minutes = noted_minutes(target)

    # REPORT
    print(f"SETTLING OF OUT AT THE READ INSTANT ({periods} periods, read {(PERIOD - SAMPLE) * 1e9:g} ns before "
          "each period ends)")
    print(f"fit: a + b exp(-t/tau) over the last {TAIL * 1e9:g} ns, error b; held: read minus out after phase 2 "
          f"is held {HELD * 1e9:g} ns longer")
    print(f"{'s3o':7s} {'period':>6s} {'move mV':>8s} {'tau ns':>7s} {'fit rms uV':>10s} {'fit mV':>8s} "
          f"{'fit %':>7s} {'held mV':>8s} {'held %':>7s} {'drift uV':>8s} {'held run min':>12s}")
    for name in sizes:
        f = figures[name]
        for k in chosen:
            _, b, tau, rms = f["fits"][k]
            read, settled, drift = held_figures(os.path.join(target, folder_name(name), f"held{k}"), k)
            move = f["moves"][k]
            spent = minutes.get((os.path.join(target, folder_name(name), f"held{k}"), "run.sp"), float("nan"))
            print(f"{name:7s} {k:6d} {move * 1e3:8.3f} {tau * 1e9:7.3f} {rms * 1e6:10.2f} {b * 1e3:8.4f} "
                  f"{100 * b / move:7.3f} {(read - settled) * 1e3:8.4f} {100 * (read - settled) / move:7.3f} "
                  f"{drift * 1e6:8.2f} {spent:12.2f}")

    print()
    print(f"CHARGE AS s3o OPENS over {CHARGE_WINDOW[0] * 1e9:.3f} to {CHARGE_WINDOW[1] * 1e9:.3f} ns of each period, "
          f"periods {FIRST_JUDGED} to {periods - 1}, mean (least, most) in fC")
    print("c3o: its distance from vcmo as s3r opens in phase 1, mean of magnitudes and most in mV")
    print("C: the switch alone at out, closed with c3o free and open with c3o held, ac at 1 MHz")
    print("R_on: the switch alone, closed, 1 mV across it at 0.5, 0.6 and 0.7 V, in kohm")
    print(f"{'s3o':7s} {'onto out':>24s} {'onto c3o':>24s} {'c3o mean':>8s} {'most':>7s} {'C closed fF':>11s} "
          f"{'C open fF':>9s} {'R_on 0.5  0.6  0.7':>17s} {'tone run min':>12s}")
    for name in sizes:
        f = figures[name]
        columns = []
        for node in ("out", "c3o"):
            q = f["charges"][node][judged] * 1e15
            columns.append(f"{q.mean():+7.3f} ({q.min():+6.3f}, {q.max():+6.3f})")
        residual = np.abs(f["residual"][judged]) * 1e3
        folder = os.path.join(target, folder_name(name))
        c = switch_figures(folder) if name != "ideal" else {"closed": [0.0], "open": [0.0], "ron": [0.0] * 3}
        spent = minutes.get((folder, "run.sp"), float("nan"))
        print(f"{name:7s} {columns[0]:>24s} {columns[1]:>24s} {residual.mean():8.4f} {residual.max():7.4f} "
              f"{c['closed'][0] * 1e15:11.2f} {c['open'][0] * 1e15:9.2f} "
              f"{' '.join(f'{r / 1e3:5.2f}' for r in c['ron'])} {spent:12.2f}")

    print()
    print(f"NEXT READ WITH {EXTRA_CHARGE * 1e15:g} fC MORE PUSHED IN AS s3o OPENS ({REFERENCE}), "
          f"periods {FIRST_JUDGED} to {periods - 1}, shift in uV per fC")
    for node in ("out", "c3o"):
        shift = (figures[f"{REFERENCE} +q {node}"]["reads"] - figures[REFERENCE]["reads"])[judged]
        shift = shift / (EXTRA_CHARGE * 1e15) * 1e6
        print(f"onto {node:4s} mean {shift.mean():+8.3f}, least {shift.min():+8.3f}, most {shift.max():+8.3f}")

    if full:
        print()
        print("WHOLE DECK (the tone run, 36 periods discarded and 64 fitted, and the two dc runs)")
        print("|H|/|H_id| - 1 in % at dc (last 8 reads of each dc run) and at the tones, phase error at 2.35 MHz,")
        print("and the change of each dc level over its last 16 reads (last 8 against the 8 before) in uV")
        print(f"{'s3o':7s} {'dc':>8s} " + " ".join(f"{f / 1e6:>8.3g}" for f in TONES) +
              f" {'phase deg':>9s} {'dc+ uV':>7s} {'dc- uV':>7s} {'minutes':>7s}")
        for label in full:
            folder = os.path.join(target, folder_name(label), "full")
            magnitudes, phase, drifts = whole_deck_figures(folder)
            spent = minutes.get((folder, "run.sp"), float("nan"))
            print(f"{label:7s} " + " ".join(f"{m:+8.4f}" for m in magnitudes) +
                  f" {phase:+9.4f} {drifts[0]:+7.1f} {drifts[1]:+7.1f} {spent:7.2f}")


if __name__ == "__main__":
    main()

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from .. import kit
from ..blocks import pg_amp
from ..blocks.pg_amp import PG_AMP
from ..library.mos_mirror import DEVICES
from .report import table

VCMI = 1.0
VCMO = 0.6
FREQUENCY = 1e3  # of the gain and output-impedance runs
RAMP = 1e-6  # supply ramp of the power-up run
SETTLED = 6e-6  # end of the power-up run
RUN_LIMIT = 600  # seconds for one ngspice run
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
PTAT_RATIO = pg_amp.PTAT_ARRAY.ratio
EMITTER_PARALLEL = pg_amp.INPUT_ARRAY.units  # npn13G2 instances of one side of the pair
STRINGS = ("rea", "reb", "rl", "rb")
MODEL_PARAMETERS = ("re", "xre", "tnom", "nf")  # of npn13G2, read with showmod
DUT = "Xdut inp inn out vcmo vcmi vdd 0 pg_amp"

# HEADROOM LIMITS AT SS_COLD
BASE_RANGE = (1.0, 1.05)  # vcmi, at the bases of the pair and the replica
EMITTER_FLOOR = 0.15
FOLD_SOURCE = 0.15  # PMOS fold source Vsd that the plan sets the fold nodes below vdd by
FORWARD_ALLOWANCE = 0.06  # base-collector forward bias that the plan allows at the fold nodes
OUT_RANGE = (0.35, 0.85)
MIRROR_GATE_RANGE = (0.6, 0.77)

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
MODEL_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s+(\S+)\s*$")
FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|is not available|no such vector",
                     re.IGNORECASE | re.MULTILINE)


class BudgetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    dio: str
    vdd: float
    temp: float

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + KELVIN) / CHARGE


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 27.0),
    Corner("ss_cold", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 1.14, -40.0),
    Corner("ff_hot", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 1.26, 125.0),
)}


# DEVICES OF THE SCHEMATIC
INSTANCES = {instance.name: instance for instance in PG_AMP.instances}


class Values:
    """Figures of a run by name; a missing one raises BudgetError."""

    def __init__(self, values, label=""):
        self.values = values
        self.label = label

    def __call__(self, name):
        if name not in self.values:
            raise BudgetError(f"{self.label + ': ' if self.label else ''}no value for {name}")
        return self.values[name]

    def net(self, net):
        return 0.0 if net == "vss" else self(f"v_{net}")


def hbt_units(instance_name, side):
    """Indices of the npn13G2 instances of one side of an HbtPair, as its spice() numbers them."""
    indices = [i for i, role in enumerate(INSTANCES[instance_name].primitive.row()) if role == side]
    if not indices:
        raise BudgetError(f"{instance_name} has no side {side}")
    return indices


def hbt_device(instance_name, index):
    return f"q.xdut.x{instance_name}.xq{index}.qnpn13g2"


def mos_device(instance_name, branch, cascode=False):
    """First unit of a branch of a MosMirror instance, lower row or cascode row."""
    primitive = INSTANCES[instance_name].primitive
    row = primitive.row()
    if branch not in row:
        raise BudgetError(f"{instance_name} has no branch {branch}")
    if cascode and not primitive.cascode:
        raise BudgetError(f"{instance_name} has no cascode row")
    index = row.index(branch) + (len(row) if cascode else 0)
    return f"n.xdut.x{instance_name}.xm{index}.n{DEVICES[primitive.device]}"


def node(net):
    if net == "vss":
        return "0"
    return f"v({net})" if net in PG_AMP.ports else f"v(xdut.{net})"


# Units whose saturation or cut-off the headroom table reads: (key, instance, branch, cascode row).
MOS_UNITS = (
    ("tail_ref", "tail", "ref", False),
    ("tail_outa", "tail", "outa", False),
    ("tail_outb", "tail", "outb", False),
    ("tail_outr", "tail", "outr", False),
    ("tail_fold", "tail", "fold", False),
    ("fold_ref", "fold", "ref", False),
    ("fold_outa", "fold", "outa", False),
    ("fold_outb", "fold", "outb", False),
    ("fold_ref_cascode", "fold", "ref", True),
    ("fold_outa_cascode", "fold", "outa", True),
    ("fold_outb_cascode", "fold", "outb", True),
    ("omirror_ref", "omirror", "ref", False),
    ("omirror_out", "omirror", "out", False),
    ("omirror_ref_cascode", "omirror", "ref", True),
    ("omirror_out_cascode", "omirror", "out", True),
    ("bmirror_input", "bmirror", "input", False),
    ("bmirror_x", "bmirror", "x", False),
    ("bmirror_vamp", "bmirror", "vamp", False),
    ("pbias_q", "pbias", "q", False),
    ("pbias_tail", "pbias", "tail", False),
    ("pbias_bias", "pbias", "bias", False),
    ("pbias_ota", "pbias", "ota", False),
    ("pbias_casc", "pbias", "casc", False),
    ("tamp_p", "tamp", "p", False),
    ("tamp_m", "tamp", "m", False),
    ("tamp_start", "tamp", "start", False),
    ("tload_out", "tload", "out", False),
    ("bbias_ota", "bbias", "ota", False),
    ("startup_start", "startup", "start", False),
)
MOS_QUANTITIES = ("vds", "vdss", "vgs", "vth", "ids", "gm", "gmb", "gds")
HBT_QUANTITIES = ("ic", "ib", "gm")


# DECKS
def kit_path(*parts):
    try:
        root = kit.pdk_root()
    except RuntimeError as error:
        raise BudgetError(str(error)) from None
    return os.path.join(root, "libs.tech", "ngspice", *parts)


def header(corner, models=None):
    """Model sections, temperature and supply of a corner, in the pattern of signoff's header."""
    if models is None:
        models = kit_path("models")
    lines = [f"* {corner.name}"]
    for library, section in (("cornerMOSlv.lib", corner.mos), ("cornerMOShv.lib", corner.mos),
                             ("cornerRES.lib", corner.res), ("cornerCAP.lib", corner.cap),
                             ("cornerHBT.lib", corner.hbt), ("cornerDIO.lib", corner.dio)):
        path = os.path.join(models, library)
        if not os.path.isfile(path):
            raise BudgetError(f"the kit's model file {path} is missing")
        lines.append(f".lib {path} {section}")
    bondpad = os.path.join(models, "sg13g2_bondpad.lib")
    if not os.path.isfile(bondpad):
        raise BudgetError(f"the kit's model file {bondpad} is missing")
    lines += [f".include {bondpad}", ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]
    return "\n".join(lines)


def amplifier(ramp=False):
    """pg_amp in the amp_gain servo: a low-pass of 100 s holds out at vcmo through inn, so at 1 kHz the
    amplifier is open. Itest drives out for the output-impedance run."""
    if ramp:
        supplies = [f"Vdd vdd 0 pwl 0 0 {RAMP} {{vdd}}", f"Vcmi vcmi 0 pwl 0 0 {RAMP} {VCMI}",
                    f"Vcmo vcmo 0 pwl 0 0 {RAMP} {VCMO}"]
    else:
        supplies = ["Vdd vdd 0 {vdd}", f"Vcmi vcmi 0 {VCMI}", f"Vcmo vcmo 0 {VCMO}"]
    return supplies + ["Eservo sv 0 vcmo out 1000", "Rservo sv sf 1meg", "Cservo sf 0 100u",
                       "Einn inn vcmi sf 0 -0.001", "Vinp inp vcmi dc 0 ac 1", "Itest 0 out dc 0 ac 0", DUT]


def deck(title, body, control, nodeset=None):
    lines = [title, ".include header.spice", ".include pg_amp.spice"]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += body + [".control", "set num_threads=1", "set numdgt=10"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def operating_probes():
    """Name and ngspice expression of every quantity that the operating-point run prints."""
    probes = {}
    for net in PG_AMP.nets():
        if net != "vss":
            probes[f"v_{net}"] = node(net)
    for side in ("a", "b", "r"):
        for index in hbt_units("pair", side):
            for quantity in HBT_QUANTITIES:
                probes[f"q{side}{index}_{quantity}"] = f"@{hbt_device('pair', index)}[{quantity}]"
            # the thermal node of the kit's npn13G2 carries the junction's rise above ambient in kelvin
            probes[f"q{side}{index}_rise"] = f"v(xdut.xpair.xq{index}.t)"
    for key, instance, branch, cascode in MOS_UNITS:
        device = mos_device(instance, branch, cascode)
        for quantity in MOS_QUANTITIES:
            probes[f"{key}_{quantity}"] = f"@{device}[{quantity}]"
    return probes


def _print_lines(probes):
    lines = []
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines


def main_control():
    emitter_model = hbt_device("pair", hbt_units("pair", "a")[0])
    return (["op"] + _print_lines(operating_probes())
            + [f"showmod {emitter_model} : re xre tnom nf",
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "let gain = mag(v(out))/mag(v(inp)-v(inn))", "print gain",
               "alter vinp acmag=0", "alter itest acmag=1",
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "let impedance = mag(v(out))", "print impedance"])


def string_deck(voltages):
    """Each resistor string of the gain expression alone, its ends at their levels in the amplifier and
    its ring at vss, driven at a by 1 V ac."""
    levels = Values(voltages)
    body, control_dc, control_ac = [], [], []
    for name in STRINGS:
        instance = INSTANCES[name]
        ends = {port: levels.net(instance.net(port)) for port in ("a", "b")}
        body += [f"Va_{name} a_{name} 0 dc {ends['a']:.10g} ac 1", f"Vb_{name} b_{name} 0 dc {ends['b']:.10g}",
                 f"X{name} a_{name} b_{name} 0 {instance.primitive.name}"]
        control_dc += [f"let idc_{name} = -i(va_{name})", f"print idc_{name}"]
        control_ac += [f"let rac_{name} = 1/mag(i(va_{name}))", f"print rac_{name}"]
    control = ["op"] + control_dc + [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + control_ac
    return deck("resistor strings of pg_amp at the amplifier's levels", body, control)


# RUNS
def run(folder, name, text, timeout=RUN_LIMIT):
    """Runs one deck in folder with the kit's .spiceinit; returns ngspice's standard output."""
    if shutil.which("ngspice") is None:
        raise BudgetError("ngspice is not on PATH")
    spiceinit = kit_path(".spiceinit")
    if not os.path.isfile(spiceinit):
        raise BudgetError(f"the kit's {spiceinit} is missing")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as stream:
        stream.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise BudgetError(f"{name}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise BudgetError(f"{name}: ngspice did not run ({error})") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    check_log(done.returncode, done.stdout + done.stderr, name)
    return done.stdout


def check_log(returncode, log, name):
    if returncode != 0:
        raise BudgetError(f"{name}: ngspice returned {returncode}, see {name}.log")
    failure = FAILURE.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise BudgetError(f"{name}: ngspice reported {line!r}, see {name}.log")


def parse_figures(text, names):
    """Values of the named scalars from lines 'name = value'; each must appear exactly once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise BudgetError(f"{name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise BudgetError(f"{name}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{name}: {field} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"no value printed for {' '.join(missing)}")
    return found


def parse_model(text, names):
    """Model parameters from showmod's listing; each must appear exactly once."""
    start = text.find("VBIC models")
    if start < 0:
        raise BudgetError("showmod printed no VBIC model")
    found = {}
    for line in text[start:].splitlines()[1:]:
        if not line.strip():
            continue
        match = MODEL_LINE.match(line)
        if match is None:
            if found.keys() >= set(names):
                break
            continue
        name, field = match.groups()
        if name not in names:
            continue
        if name in found:
            raise BudgetError(f"model parameter {name} is listed twice")
        try:
            found[name] = float(field)
        except ValueError:
            raise BudgetError(f"model parameter {name}: {field!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"showmod listed no {' '.join(missing)}")
    return found


def power_up(folder, body=None, title="power-up of pg_amp in the gain servo"):
    """Runs the bench (the gain servo unless body is given, its supplies ramped) from a supply ramp and
    writes its end state as .nodeset lines. The kit's npn13G2 heats itself, so a plain op often fails at
    ss_cold, while the ramp's end is a good guess everywhere."""
    states = os.path.join(folder, "power_up.ic")
    if os.path.exists(states):
        os.remove(states)
    run(folder, "power_up", deck(title, amplifier(ramp=True) if body is None else body,
                                 [f"tran 2n {SETTLED:g} uic", "wrnodev power_up.ic"]))
    if not os.path.isfile(states):
        raise BudgetError("the power-up run wrote no node voltages")
    lines = []
    with open(states) as stream:
        for line in stream:
            if line.startswith(".ic "):
                lines.append(".nodeset " + line[4:])
    if not lines:
        raise BudgetError("the power-up run's node voltages hold no .ic line")
    with open(os.path.join(folder, "power_up.nodeset"), "w") as stream:
        stream.writelines(lines)
    return "power_up.nodeset"


def simulate(corner, folder):
    """The operating point, gain, output impedance and string resistances of pg_amp at a corner."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as stream:
        stream.write(header(corner))
    with open(os.path.join(folder, "pg_amp.spice"), "w") as stream:
        stream.write(PG_AMP.spice())
    nodeset = power_up(folder)
    output = run(folder, "operating_point", deck("operating point, gain and output impedance of pg_amp",
                                                 amplifier(), main_control(), nodeset))
    values = parse_figures(output, list(operating_probes()) + ["gain", "impedance"])
    values.update({f"model_{name}": value for name, value in parse_model(output, MODEL_PARAMETERS).items()})
    output = run(folder, "strings", string_deck(values))
    values.update(parse_figures(output, [f"{kind}_{name}" for name in STRINGS for kind in ("idc", "rac")]))
    return values


# GAIN BUDGET
def hand_gain(load, degeneration_half, emitter, inverse_gm, output_resistance):
    """A = R_L / (R_E/2 + r_e + 1/gm) * R_o/(R_o + R_L)."""
    for name, value in (("R_L", load), ("R_E/2", degeneration_half), ("r_e", emitter), ("1/gm", inverse_gm),
                        ("R_o", output_resistance)):
        if not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{name} = {value!r} ohm is not a positive resistance")
    return load / (degeneration_half + emitter + inverse_gm) * output_resistance / (output_resistance + load)


def output_resistance(impedance, load):
    """R_o from the output impedance Z with R_L in place: 1/(1/Z - 1/R_L)."""
    if not (0 < impedance < load):
        raise BudgetError(f"output impedance {impedance:.6g} ohm is not between 0 and R_L = {load:.6g} ohm")
    return 1 / (1 / impedance - 1 / load)


def emitter_resistance(re, xre, tnom, temp, parallel=EMITTER_PARALLEL):
    """VBIC's RE at temperature, RE (T/TNOM)^XRE, for parallel instances."""
    return re * ((temp + KELVIN) / (tnom + KELVIN)) ** xre / parallel


@dataclass(frozen=True)
class Budget:
    corner: str
    load: float  # R_L
    degeneration_half: float  # R_E/2
    emitter: float  # r_e of one side
    collector_current: float  # of one side
    inverse_gm: float  # VT/Ic
    model_inverse_gm: float  # from the devices' own gm
    ptat_resistor: float  # R_B, dc
    ptat_current: float
    mirror_ratio: float  # k
    inverse_gm_ptat: float  # R_B/(k ln n)
    impedance: float  # at out, with R_L
    output_resistance: float  # R_o
    junction_rise: float  # of the pair's side a, K
    simulated_gain: float
    emission_coefficient: float = 1.0  # NF of the model
    fold_loss: float = 0.0  # signal current taken by the fold PMOS before its cascode, mean of both sides
    emitter_loss: float = 0.0  # signal current taken by the tail outputs at the emitters

    @property
    def hand_gain(self):
        return hand_gain(self.load, self.degeneration_half, self.emitter, self.inverse_gm, self.output_resistance)

    @property
    def ratio(self):
        return self.hand_gain / self.simulated_gain

    @property
    def ptat_difference(self):
        return self.inverse_gm_ptat / self.inverse_gm - 1

    @property
    def effective_inverse_gm(self):
        """Z/A: the resistance that the simulated transconductance of the pair and fold amounts to."""
        return self.impedance / self.simulated_gain

    @property
    def loss_gain(self):
        """The hand gain with the devices' own gm and the fold and emitter losses."""
        return (hand_gain(self.load, self.degeneration_half, self.emitter, self.model_inverse_gm,
                          self.output_resistance) * (1 - self.fold_loss) * (1 - self.emitter_loss))


def budget(corner, values):
    value = Values(values, corner.name)
    side_a, side_b = hbt_units("pair", "a"), hbt_units("pair", "b")
    if len(side_a) != EMITTER_PARALLEL or len(side_b) != EMITTER_PARALLEL:
        raise BudgetError(f"the pair's sides hold {len(side_a)} and {len(side_b)} instances, "
                          f"not {EMITTER_PARALLEL} each")
    currents = {side: sum(value(f"q{side}{i}_ic") for i in units) for side, units in (("a", side_a), ("b", side_b))}
    if min(currents.values()) <= 0:
        raise BudgetError(f"{corner.name}: collector currents {currents} are not positive")
    collector = (currents["a"] + currents["b"]) / 2
    model_gm = sum(value(f"q{side}{i}_gm") for side, units in (("a", side_a), ("b", side_b)) for i in units) / 2
    if model_gm <= 0:
        raise BudgetError(f"{corner.name}: the pair's gm of {model_gm:.4g} S is not positive")

    load = value("rac_rl")
    degeneration_half = (value("rac_rea") + value("rac_reb")) / 2
    emitter = emitter_resistance(value("model_re"), value("model_xre"), value("model_tnom"), corner.temp)

    ptat_voltage = value("v_nr")
    ptat_current = value("idc_rb")
    if ptat_current <= 0 or ptat_voltage <= 0:
        raise BudgetError(f"{corner.name}: R_B carries {ptat_current:.4g} A at {ptat_voltage:.4g} V")
    ptat_resistor = ptat_voltage / ptat_current
    mirror_ratio = collector / ptat_current
    impedance = value("impedance")

    # first-order losses: at a fold node the signal current divides between the fold PMOS's gds and the
    # cascode's source, at an emitter R_E/2 drives the tail output's gds
    fold_losses, emitter_losses = [], []
    for side in ("a", "b"):
        fold = _branch_conductance(value, "fold", f"out{side}", "gds")
        cascode = (_branch_conductance(value, "fold", f"out{side}", "gm", cascode=True)
                   + _branch_conductance(value, "fold", f"out{side}", "gmb", cascode=True))
        fold_losses.append(fold / (fold + cascode))
        emitter_losses.append(degeneration_half * _branch_conductance(value, "tail", f"out{side}", "gds"))

    return Budget(
        corner=corner.name, load=load, degeneration_half=degeneration_half, emitter=emitter,
        collector_current=collector, inverse_gm=corner.thermal_voltage / collector,
        model_inverse_gm=1 / model_gm, ptat_resistor=ptat_resistor, ptat_current=ptat_current,
        mirror_ratio=mirror_ratio, inverse_gm_ptat=ptat_resistor / (mirror_ratio * math.log(PTAT_RATIO)),
        impedance=impedance, output_resistance=output_resistance(impedance, load),
        junction_rise=value(f"qa{side_a[0]}_rise"), simulated_gain=value("gain"),
        emission_coefficient=value("model_nf"),
        fold_loss=sum(fold_losses) / 2, emitter_loss=sum(emitter_losses) / 2)


def _branch_conductance(value, instance, branch, quantity, cascode=False):
    """A unit's conductance times the branch's unit count."""
    key = f"{instance}_{branch}_cascode" if cascode else f"{instance}_{branch}"
    return value(f"{key}_{quantity}") * dict(INSTANCES[instance].primitive.branches)[branch]


def budget_document(budgets, command):
    columns = [b.corner for b in budgets]
    rows = [
        ("R_L (rl), ohm", [f"{b.load:.1f}" for b in budgets]),
        ("R_E/2 (rea, reb), ohm", [f"{b.degeneration_half:.2f}" for b in budgets]),
        ("r_e of one side, ohm", [f"{b.emitter:.2f}" for b in budgets]),
        ("Ic of one side, uA", [f"{b.collector_current * 1e6:.3f}" for b in budgets]),
        ("1/gm = VT/Ic, ohm", [f"{b.inverse_gm:.2f}" for b in budgets]),
        ("R_B (rb), ohm", [f"{b.ptat_resistor:.1f}" for b in budgets]),
        ("PTAT current, uA", [f"{b.ptat_current * 1e6:.4f}" for b in budgets]),
        ("k = Ic / PTAT current", [f"{b.mirror_ratio:.4f}" for b in budgets]),
        ("1/gm = R_B/(k ln 24), ohm", [f"{b.inverse_gm_ptat:.2f}" for b in budgets]),
        ("PTAT form over VT/Ic", [_percent(b.ptat_difference) for b in budgets]),
        ("Z at out with R_L, ohm", [f"{b.impedance:.0f}" for b in budgets]),
        ("R_o, ohm", [f"{b.output_resistance:.0f}" for b in budgets]),
        ("R_o / R_L", [f"{b.output_resistance / b.load:.3f}" for b in budgets]),
        ("R_o/(R_o + R_L)", [f"{b.output_resistance / (b.output_resistance + b.load):.4f}" for b in budgets]),
        ("hand gain", [f"{b.hand_gain:.3f}" for b in budgets]),
        ("simulated gain (1 kHz)", [f"{b.simulated_gain:.3f}" for b in budgets]),
        ("hand / simulated", [f"{b.ratio:.4f}" for b in budgets]),
    ]
    diagnostics = [
        ("junction rise of the pair, K", [f"{b.junction_rise:.3f}" for b in budgets]),
        ("NF of npn13G2", [f"{b.emission_coefficient:.4g}" for b in budgets]),
        ("1/gm from the devices' gm, ohm", [f"{b.model_inverse_gm:.2f}" for b in budgets]),
        ("Z / simulated gain, ohm", [f"{b.effective_inverse_gm:.2f}" for b in budgets]),
        ("R_E/2 + r_e + 1/gm, ohm",
         [f"{b.degeneration_half + b.emitter + b.inverse_gm:.2f}" for b in budgets]),
        ("loss at the fold nodes", [f"{b.fold_loss * 100:.2f} %" for b in budgets]),
        ("loss at the emitters", [f"{b.emitter_loss * 100:.2f} %" for b in budgets]),
        ("gain with the devices' gm and both losses", [f"{b.loss_gain:.3f}" for b in budgets]),
        ("that gain over simulated", [_percent(b.loss_gain / b.simulated_gain - 1) for b in budgets]),
    ]
    worst = max(budgets, key=lambda b: abs(b.ratio - 1))
    text = [
        f".. Generated by {command}; do not edit by hand.",
        "",
        "pg_amp's gain is A = R_L / (R_E/2 + r_e + 1/gm) x R_o/(R_o + R_L). Every term below comes from the",
        "schematic netlist (PG_AMP.spice()) in ngspice at the corner. The operating point is reached as in",
        "amp_bench: a supply ramp of 1 us, run to 6 us, whose end state is the .nodeset of the op run. inp",
        "is held at vcmi = 1.0 V, and a low-pass servo of 100 s drives inn so that out sits at vcmo = 0.6 V.",
        "",
        "- R_L and R_E/2 are the impedances of rl, rea and reb at 1 kHz, each string run alone with its ends",
        "  at their levels in the amplifier and its ring at vss. R_E/2 is the mean of rea and reb.",
        "- r_e is the model's RE of npn13G2 at the corner (showmod of a pair device gives RE, XRE and",
        "  TNOM), scaled by VBIC's law RE (T/TNOM)^XRE at the corner's temperature and halved for the two",
        "  instances of one side.",
        "- 1/gm = VT/Ic, with VT at the corner's temperature and Ic the mean over the two sides of the",
        "  summed collector currents (device probes ic of the pair's npn13G2 instances).",
        "- The PTAT form is R_B/(k ln 24). R_B is the dc resistance of rb at its level, the PTAT current is",
        "  the current in rb, and k is Ic of one side over that current.",
        "- R_o = 1/(1/Z - 1/R_L), with Z the impedance at out at 1 kHz (1 A ac into out, inputs held).",
        "- The simulated gain is the amp_gain figure, mag(v(out))/mag(v(inp) - v(inn)) at 1 kHz in the",
        "  same run.",
        "",
        "\n".join(table(["term"] + columns, [[label] + cells for label, cells in rows])),
        "The hand gain and the simulated gain share Z, so their ratio is the ratio of Z/A to",
        "R_E/2 + r_e + 1/gm. The rows below show where the transconductance goes. The devices' gm is the",
        "mean over the two sides of their summed gm probes, the VBIC model's own transconductance at the",
        "bias, which holds its emission coefficient NF among other terms that VT/Ic leaves out.",
        "At a fold node the signal current divides between the gds of the fold PMOS branch and gm + gmb of",
        "its cascode, and at an emitter R_E/2 drives the gds of the tail output branch. Each is taken from",
        "the first unit's PSP probes times the branch's unit count, and the mean of sides a and b is given.",
        "",
        "\n".join(table(["diagnostic"] + columns, [[label] + cells for label, cells in diagnostics])),
        f"The largest gap between the hand and the simulated gain is {_percent(worst.ratio - 1)}, at {worst.corner}.",
        "",
    ]
    return "\n".join(text)


def _percent(fraction):
    return f"{fraction * 100:+.2f} %"


# HEADROOM
@dataclass(frozen=True)
class Row:
    node: str
    quantity: str
    level: float
    low: float = None
    high: float = None
    note: str = ""

    def __post_init__(self):
        for name in ("level", "low", "high"):
            value = getattr(self, name)
            if value is not None and not math.isfinite(value):
                raise BudgetError(f"{self.node}, {self.quantity}: {name} {value!r} is not finite")

    @property
    def margin(self):
        margins = []
        if self.low is not None:
            margins.append(self.level - self.low)
        if self.high is not None:
            margins.append(self.high - self.level)
        return min(margins) if margins else None

    @property
    def status(self):
        if self.margin is None:
            return "no limit"
        return "MISS" if self.margin < 0 else "ok"

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:.3f} to {self.high:.3f} V"
        if self.low is not None:
            return f"at least {self.low:.3f} V"
        if self.high is not None:
            return f"at most {self.high:.3f} V"
        return "none stated"


def _saturation(values, key, node, quantity, note=""):
    return Row(node, f"{quantity} against vdsat", values(f"{key}_vds"), low=values(f"{key}_vdss"),
               note=(note + ", " if note else "") + f"vdsat {values(f'{key}_vdss'):.4f} V")


def _cut_off(values, key, node, quantity, note=""):
    vgs, vth = values(f"{key}_vgs"), values(f"{key}_vth")
    return Row(node, f"{quantity} below vth", abs(vgs), high=vth,
               note=(note + ", " if note else "") + f"vth {vth:.4f} V")


def headroom_rows(values, corner):
    """Rows of the headroom table: (title, rows) for the plan's rows, the requirements' rows and the bias
    nodes, from one operating-point run."""
    v = Values(values, corner.name)
    vdd = corner.vdd
    plan = [
        Row("inp (vamp)", "base", v.net("inp"), *BASE_RANGE, note="held at vcmi by the bench"),
        Row("inn (X)", "base", v.net("inn"), *BASE_RANGE, note="set by the servo, vcmi less the input offset"),
        Row("ea", "emitter of side a", v.net("ea"), low=EMITTER_FLOOR, note="plan 0.15 to 0.19 V"),
        Row("eb", "emitter of side b", v.net("eb"), low=EMITTER_FLOOR, note="plan 0.15 to 0.19 V"),
        _saturation(v, "tail_outa", "ea", "tail NMOS outa Vds"),
        _saturation(v, "tail_outb", "eb", "tail NMOS outb Vds"),
        Row("fa", "fold node of side a", v.net("fa"), high=vdd - FOLD_SOURCE, note="vdd less 0.15 V"),
        Row("fb", "fold node of side b", v.net("fb"), high=vdd - FOLD_SOURCE, note="vdd less 0.15 V"),
        _saturation(v, "fold_outa", "fa", "fold PMOS outa Vsd"),
        _saturation(v, "fold_outb", "fb", "fold PMOS outb Vsd"),
        Row("fa", "fold node less its base (inp)", v.net("fa") - v.net("inp"), low=-FORWARD_ALLOWANCE,
            note="base-collector forward by at most 0.06 V"),
        Row("fb", "fold node less its base (inn)", v.net("fb") - v.net("inn"), low=-FORWARD_ALLOWANCE,
            note="base-collector forward by at most 0.06 V"),
        _saturation(v, "bmirror_x", "inn (X)", "base-current mirror x Vsd", "plan 0.09 to 0.14 V"),
        _saturation(v, "bmirror_vamp", "inp (vamp)", "base-current mirror vamp Vsd"),
        Row("out", "output level", v.net("out"), *OUT_RANGE, note="around vcmo = 0.6 V"),
        Row("out", "highest out, fb less the PMOS cascode's vdsat",
            v.net("fb") - v("fold_outb_cascode_vdss"), low=OUT_RANGE[1], note="at this operating point"),
        Row("out", "lowest out, mno plus the NMOS cascode's vdsat",
            v.net("mno") + v("omirror_out_cascode_vdss"), high=OUT_RANGE[0], note="at this operating point"),
        _saturation(v, "fold_outb_cascode", "out", "fold PMOS cascode outb Vsd"),
        _saturation(v, "omirror_out_cascode", "out", "output NMOS cascode Vds"),
        _saturation(v, "omirror_out", "mno", "output NMOS mirror Vds"),
        Row("na", "PTAT diode", v.net("na"), note="base and collector of the single npn13G2"),
        _saturation(v, "pbias_q", "na", "PMOS source above the PTAT diode, Vsd"),
        Row("pb", "PTAT side b collector less its base (na)", v.net("pb") - v.net("na"),
            note="negative is a forward base-collector junction"),
    ]
    requirements = [
        Row("br", "replica base", v.net("br"), *BASE_RANGE, note="held by the loop"),
        Row("er", "replica emitter", v.net("er"), low=EMITTER_FLOOR),
        _saturation(v, "tail_outr", "er", "tail NMOS outr Vds"),
        _saturation(v, "bmirror_input", "br", "mirror input device Vsd"),
        Row("br", "mirror input Vsd less the X copy's Vsd", v("bmirror_input_vds") - v("bmirror_x_vds"),
            note="the requirement asks them equal"),
        Row("gb", "mirror gates", v.net("gb"), *MIRROR_GATE_RANGE, note="about 0.6 to 0.77 V, loop output"),
        Row("gb", "loop HBT collector less its base (vcmi)", v.net("gb") - v.net("vcmi"),
            note="negative is a forward base-collector junction"),
    ]
    bias = [
        _saturation(v, "tail_ref", "d", "tail reference Vds"),
        Row("d", "tail reference drain less em", v.net("d") - v.net("em"), note="error of the tail loop"),
        _saturation(v, "pbias_tail", "d", "PTAT copy into the tail reference, Vsd"),
        _saturation(v, "pbias_ota", "otp", "tail amplifier source, Vsd"),
        _saturation(v, "tamp_p", "n1", "tail amplifier p input, Vsd"),
        _saturation(v, "tamp_m", "vtail", "tail amplifier m input, Vsd"),
        _saturation(v, "tload_out", "vtail", "tail amplifier load, Vds"),
        _cut_off(v, "tamp_start", "pb", "tail amplifier start device Vsg (source otp)"),
        _saturation(v, "tail_fold", "pc", "fold reference sink Vds"),
        _saturation(v, "fold_ref", "mref", "fold reference PMOS Vsd"),
        _saturation(v, "fold_ref_cascode", "dref", "fold reference cascode Vsd"),
        _saturation(v, "fold_outa_cascode", "ta", "fold PMOS cascode outa Vsd"),
        _saturation(v, "omirror_ref", "mnr", "output NMOS mirror reference Vds"),
        _saturation(v, "omirror_ref_cascode", "ta", "output NMOS cascode reference Vds"),
        _saturation(v, "pbias_casc", "gcn", "PTAT copy into the cascode bias, Vsd"),
        Row("sbn", "cascode bias source", v.net("sbn"), note="rbn sets the output mirror's Vds"),
        _saturation(v, "pbias_bias", "nbias", "PTAT copy into the base-current bias, Vsd"),
        _saturation(v, "bbias_ota", "ot", "loop tail NMOS Vds"),
        _cut_off(v, "startup_start", "su", "start-up device Vgs", "its drain is pb"),
    ]
    return [("Rows of the plan", plan), ("Rows of the requirements note", requirements), ("Bias nodes", bias)]


def headroom_document(sections, corner, command):
    misses = [(title, row) for title, rows in sections for row in rows if row.status == "MISS"]
    text = [
        f".. Generated by {command}; do not edit by hand.",
        "",
        f"Levels of pg_amp at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C) from one operating-point run",
        "of the schematic netlist in the amp_gain servo (inp at vcmi = 1.0 V, out held at vcmo = 0.6 V",
        "through inn), reached from a supply ramp as in amp_bench. Node levels are node voltages.",
        "Device rows read the PSP probes of the branch's first unit. PSP gives them as magnitudes, so vds",
        "is Vsd for a PMOS. vds is held against vdss, the drain saturation voltage that PSP computes at the",
        "bias, and for a device that must stay off, vgs is held against vth.",
        "",
        "The margin is the distance from the level to the nearer limit, negative when the limit is",
        "crossed, and such rows are marked MISS. Rows without a stated limit give the level only.",
        "",
    ]
    for title, rows in sections:
        text += [title, "^" * len(title), ""]
        text.append("\n".join(table(["node", "quantity", "level, V", "limit", "margin, mV", "status", "note"],
                          [[row.node, row.quantity, f"{row.level:.4f}", row.limit(),
                            "" if row.margin is None else f"{row.margin * 1e3:+.1f}", row.status, row.note]
                           for row in rows])))
    if misses:
        text.append(f"{len(misses)} row is marked MISS:" if len(misses) == 1 else f"{len(misses)} rows are marked MISS:")
        text.append("")
        text += [f"- {row.node}, {row.quantity} ({row.margin * 1e3:+.1f} mV)" for _, row in misses]
    else:
        text.append("No row is marked MISS.")
    text.append("")
    return "\n".join(text)


# COMMAND
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cistermcells.design.amp_budget",
                                     description="The plan's gain expression of pg_amp, evaluated from ngspice "
                                                 "runs at the corners against the simulated gain, and the "
                                                 "headroom table.")
    parser.add_argument("--run-dir", default="/tmp/amp_budget", help="run folders, one per corner")
    parser.add_argument("--out", default="doc/generated", help="folder of the generated tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--headroom-corner", default="ss_cold", choices=list(CORNERS))
    options = parser.parse_args(arguments)
    command = "python -m cistermcells.design.amp_budget"
    if options.corners != list(CORNERS) or options.headroom_corner != "ss_cold":
        command += f" --corners {' '.join(options.corners)} --headroom-corner {options.headroom_corner}"
    corners = list(dict.fromkeys(options.corners + [options.headroom_corner]))
    try:
        values = {}
        for name in corners:
            values[name] = simulate(CORNERS[name], os.path.join(options.run_dir, name))
        budgets = [budget(CORNERS[name], values[name]) for name in options.corners]
        headroom = headroom_rows(values[options.headroom_corner], CORNERS[options.headroom_corner])
    except BudgetError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    os.makedirs(options.out, exist_ok=True)
    with open(os.path.join(options.out, "pg_amp_budget.rst"), "w") as stream:
        stream.write(budget_document(budgets, command))
    with open(os.path.join(options.out, "pg_amp_headroom.rst"), "w") as stream:
        stream.write(headroom_document(headroom, CORNERS[options.headroom_corner], command))
    for b in budgets:
        print(f"{b.corner}: hand {b.hand_gain:.4f}, simulated {b.simulated_gain:.4f}, "
              f"hand over simulated {_percent(b.ratio - 1)}")
    misses = [row for _, rows in headroom for row in rows if row.status == "MISS"]
    print(f"headroom at {options.headroom_corner}: {len(misses)} rows marked MISS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import re

import pytest

from cistermcells.blocks import Block, conv_term, goc_term
from cistermcells.blocks.conv_term import CONV_TERM
from cistermcells.blocks.goc_term import GOC_TERM
from cistermcells.blocks.pg_amp import PG_AMP
from cistermcells.design import zmodel
from cistermcells.design.sizing import STANDARD, pog_conventional, pog_goc
from cistermcells.library import CapArray, SwitchPair

PLAN_PORTS = ("vin", "voq", "out", "vcmi", "vcmo", "vamp", "p1", "p1n", "p1e", "p1en", "p2", "p2n", "p2e", "p2en",
              "vdd", "vss")
# the model's net names for the cell's own
MODEL_NET = {"vin": "vin", "voq": "voq", "out": "out", "vcmi": "vcmi", "vcmo": "vcmo", "x": "x", "n": "n"}


def plate_nets(cell):
    """Each capacitor's (top net, bottom net) in the cell."""
    array = next(i for i in cell.instances if isinstance(i.primitive, CapArray))
    return {name: (array.net(f"{name}_top"), array.net(f"{name}_bot")) for name in array.primitive.names}


def closed(cell, phase):
    """Pairs of nets that the switches join in one phase (1 or 2)."""
    pairs = []
    for instance in cell.instances:
        if isinstance(instance.primitive, SwitchPair):
            if instance.net("clk").startswith(f"p{phase}"):
                pairs.append((instance.net("a"), instance.net("b")))
    return pairs


def settle(net, pairs):
    """The named net that a plate net reaches through the closed switches of a phase, or itself. A named net
    ends the search, since N's own reset in phase 1 would otherwise lead from vcmi to N."""
    reached, frontier = {net}, [net]
    while frontier:
        here = frontier.pop()
        if here in MODEL_NET and here != net:
            continue
        for a, b in pairs:
            for near, far in ((a, b), (b, a)):
                if near == here and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    named = sorted(n for n in reached if n in MODEL_NET)
    if len(named) > 1:
        raise AssertionError(f"{net} joins {named} in one phase")
    return named[0] if named else net


@pytest.mark.parametrize("cell, table", [(GOC_TERM, zmodel.GOC_TABLE), (CONV_TERM, zmodel.CONVENTIONAL_TABLE)])
def test_switches_give_the_model_switch_table(cell, table):
    for name, (top, bottom) in plate_nets(cell).items():
        for phase in (1, 2):
            pairs = closed(cell, phase)
            # the model lists each capacitor's plates in the order of its own table
            reached = {settle(top, pairs), settle(bottom, pairs)}
            assert reached == set(table[name][phase - 1]), (cell.name, name, phase, reached)


def test_ports_as_the_plan_gives():
    assert GOC_TERM.ports == PLAN_PORTS
    assert CONV_TERM.ports == PLAN_PORTS


@pytest.mark.parametrize("cell", [GOC_TERM, CONV_TERM])
def test_amplifier_is_pg_amp_with_vamp_on_its_own_pin(cell):
    amplifier = cell.instance("amp")
    assert amplifier.primitive is PG_AMP
    assert amplifier.net("inp") == "vamp" and amplifier.net("inn") == "x"
    assert amplifier.net("out") == "out" and amplifier.net("vcmi") == "vcmi" and amplifier.net("vcmo") == "vcmo"


def test_goc_capacitors_are_the_quantized_pog_values_with_ch_equal_to_c2():
    counts = dict(goc_term.ARRAY.capacitors)
    unit = pog_goc(STANDARD, 100).cq / 16
    assert counts == {"c1": 32, "cq": 16, "c3": 16, "c2": 49, "ch": 49}
    assert counts["ch"] == counts["c2"]
    for name in ("c1", "c2", "c3", "cq"):
        assert abs(counts[name] - getattr(pog_goc(STANDARD, 100), name) / unit) <= 0.5


def test_conventional_capacitors_come_from_equation_3():
    counts = dict(conv_term.ARRAY.capacitors)
    unit = pog_conventional(STANDARD, 100).cq / 16
    assert counts == {"c1": 32, "cq": 16, "c3": 15, "c2": 50}
    for name in counts:
        assert abs(counts[name] - getattr(pog_conventional(STANDARD, 100), name) / unit) <= 0.5
    assert conv_term.ARRAY.unit == goc_term.ARRAY.unit


@pytest.mark.parametrize("cell", [GOC_TERM, CONV_TERM])
def test_switch_domains(cell):
    for instance in cell.instances:
        switch = instance.primitive
        if not isinstance(switch, SwitchPair):
            continue
        nets = {instance.net("a"), instance.net("b")}
        output_domain = bool(nets & {"vcmo", "vin", "voq", "out", "c1v", "cqv", "c3o"})
        if output_domain:
            assert switch.kind == "cmos", instance.name
            assert instance.net("clk") in ("p1", "p2"), instance.name
        else:
            assert switch.kind == "pmos", instance.name
        assert instance.net("well") == "vdd"
        if switch.kind == "cmos":
            assert instance.net("sub") == "vss"


def test_goc_x_switch_opens_first_and_is_the_least():
    x_switch = GOC_TERM.instance("s2x")
    assert x_switch.net("b") == "x" and x_switch.net("clk") == "p1e"
    widths = [i.primitive.w for i in GOC_TERM.instances if isinstance(i.primitive, SwitchPair)
              and i.primitive.kind == "pmos"]
    assert x_switch.primitive.w == min(widths)
    # Ch's plate leaves vcmi only after X is cut off
    assert GOC_TERM.instance("shr").net("clk") == "p1"
    for name in ("s1n", "sqn", "s3n", "s2n", "shn", "s1r", "sqr", "s3r", "snr"):
        assert GOC_TERM.instance(name).net("clk").endswith("e"), name


def test_goc_n_is_reset_in_phase_one():
    reset = GOC_TERM.instance("snr")
    assert {reset.net("a"), reset.net("b")} == {"n", "vcmi"} and reset.net("clk") == "p1e"


@pytest.mark.parametrize("cell", [GOC_TERM, CONV_TERM])
def test_netlist_has_only_subcircuits_of_our_cells_and_kit_devices(cell):
    text = cell.spice()
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    assert names[-1] == cell.name
    body = text.split(f".subckt {cell.name} ")[1]
    for line in body.splitlines()[1:-1]:
        assert line.startswith("X"), line
        assert line.split()[-1] in names, line
    # no ideal element and no multiplier anywhere
    for line in text.splitlines():
        if line and not line.startswith(("*", ".")):
            assert line[0] in "X", line
            assert not re.search(r"\bm=", line), line


def test_block_writes_a_shared_cell_once():
    text = GOC_TERM.spice()
    assert text.count(".subckt pg_amp ") == 1
    assert text.count(f".subckt {goc_term.SWITCH_VCMI_16.name} ") == 1
    assert isinstance(PG_AMP, Block)

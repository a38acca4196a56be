import os
import re

import pytest

from cistermcells import kit
from cistermcells.blocks import pg_amp
from cistermcells.blocks.pg_amp import PG_AMP
from cistermcells.library import HbtPair, MosMirror, ResistorString

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "amp_load_missized.patch")
LEAVES = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd"}
ELEMENTS = "RCLVIEFGHBS"  # element letters that must not appear in the amplifier's netlist


def subckts(text):
    """Ports and element lines (as word lists) of every .subckt of a deck."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        else:
            assert current is not None, f"line {number} lies outside every .subckt: {line}"
            found[current][1].append(words)
    return found


def branch_on(instance, net, kind="d"):
    """The one branch of a mirror instance whose drain (kind d) or cascode middle node (kind m) lies on net."""
    branches = dict(instance.primitive.branches)
    found = [port[1:] for port, port_net in instance.nets
             if port_net == net and port[0] == kind and port[1:] in branches]
    assert len(found) == 1, f"{instance.name}: {found} of kind {kind} on {net}"
    return found[0]


def units(instance, branch):
    return dict(instance.primitive.branches)[branch]


def ports_on(net):
    return sorted(f"{i.name}.{port}" for i in PG_AMP.instances for port, port_net in i.nets if port_net == net)


# NETLIST
def test_netlist_has_no_multiplier():
    assert not re.search(r"\bm\s*=", PG_AMP.spice(), re.IGNORECASE)


def test_netlist_holds_only_subcircuit_calls_of_kit_devices():
    text = PG_AMP.spice()
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        assert stripped[0].upper() not in ELEMENTS, line
        assert stripped[0].upper() == "X" or stripped.split()[0].lower() in (".subckt", ".ends"), line

    found = subckts(text)
    leaves = set()
    for name, (_, lines) in found.items():
        for words in lines:
            model = [word for word in words[1:] if "=" not in word][-1]
            if model not in found:
                leaves.add(model)
    assert leaves <= LEAVES, leaves - LEAVES
    assert leaves


def test_every_instance_maps_every_port():
    for instance in PG_AMP.instances:
        assert [port for port, _ in instance.nets] == list(instance.primitive.ports), instance.name

    # and in the netlist, every call gives as many nets as its subcircuit has ports
    found = subckts(PG_AMP.spice())
    assert found[PG_AMP.name][0] == list(PG_AMP.ports)
    calls = 0
    for name, (_, lines) in found.items():
        for words in lines:
            nets = [word for word in words[1:] if "=" not in word]
            if nets[-1] in found:
                calls += 1
                assert len(nets) - 1 == len(found[nets[-1]][0]), f"{name}: {' '.join(words)}"
    assert calls >= len(PG_AMP.instances)


def test_inner_nets_are_left_unrouted():
    routing = PG_AMP.route(kit.new_layout())
    inner = set(PG_AMP.inner)
    assert inner == {"mref", "mnr", "mno"}
    assert not {a.net for a in routing.accesses} & inner
    assert not set(routing.tracks) & inner
    wanted = sorted((i.name, port) for i in PG_AMP.instances for port, net in i.nets if net not in inner)
    assert sorted((a.instance, a.port) for a in routing.accesses) == wanted


# PTAT CORE
def test_ptat_ratio_is_at_least_24():
    ptat = PG_AMP.instance("ptat")
    assert isinstance(ptat.primitive, HbtPair)
    row = ptat.primitive.row()
    assert row.count("b") / row.count("a") >= 24


def test_ptat_core_is_folded_into_five_rows_with_side_a_about_the_centre():
    grid = PG_AMP.instance("ptat").primitive.grid()
    assert len(grid) == 5 and all(len(line) == 12 for line in grid)
    places = [(r, c) for r, line in enumerate(grid) for c, role in enumerate(line) if role == "a"]
    assert len(places) == 2
    (r1, c1), (r2, c2) = places
    assert (r1 + r2, c1 + c2) == (len(grid) - 1, len(grid[0]) - 1)


# FOLD AGAINST THE TAIL
def test_every_fold_source_carries_twice_its_sides_tail_current():
    ptat_mirror, tail, fold, pair = (PG_AMP.instance(n) for n in ("pbias", "tail", "fold", "pair"))
    for mirror in (ptat_mirror, tail, fold):
        assert isinstance(mirror.primitive, MosMirror) and mirror.primitive.gates == "common", mirror.name

    # PTAT mirror tail branch into the tail reference, in units of one PTAT mirror device's current
    reference = tail.net("dref")
    feed = branch_on(ptat_mirror, reference)
    # rd takes no current once the tail loop holds the reference's drain at em
    assert set(ports_on(reference)) == {f"pbias.d{feed}", "tail.dref", "rd.a", "tamp.gp"}
    tail_unit = units(ptat_mirror, feed) / units(tail, "ref")

    # tail fold branch through the bias resistor into the fold reference
    fold_node = tail.net("dfold")
    resistors = [i for i in PG_AMP.instances if isinstance(i.primitive, ResistorString)
                 and {i.net("a"), i.net("b")} == {fold.net("dref"), fold_node}]
    assert [i.name for i in resistors] == ["rfc"]
    # no other path takes current from the fold reference's drain or the tail's fold drain
    for net, expected in ((fold.net("dref"), {"fold.dref", "fold.g", "rfc.a"}),
                          (fold_node, {"tail.dfold", "rfc.b", "fold.gc", "pdec.g"})):
        assert set(ports_on(net)) == expected, net
    fold_unit = tail_unit * units(tail, "fold") / units(fold, "ref")

    for side in ("a", "b"):
        tail_current = tail_unit * units(tail, branch_on(tail, pair.net(f"e{side}")))
        fold_current = fold_unit * units(fold, branch_on(fold, pair.net(f"c{side}"), kind="m"))
        assert fold_current >= 2 * tail_current, (side, tail_current, fold_current)


# BASE-CURRENT CANCELLATION
def test_base_mirror_input_is_not_diode_connected_and_drives_the_replica_base():
    mirror, pair = PG_AMP.instance("bmirror"), PG_AMP.instance("pair")
    drain = mirror.net("dinput")
    gate = mirror.net(mirror.primitive.gate_net("input"))
    assert drain != gate
    assert drain == pair.net("br")


def test_base_mirror_copies_go_to_x_and_vamp():
    mirror, pair = PG_AMP.instance("bmirror"), PG_AMP.instance("pair")
    assert mirror.net("dx") == "inn" == pair.net("bb")
    assert mirror.net("dvamp") == "inp" == pair.net("ba")
    assert {"inn", "inp"} <= set(PG_AMP.ports)


def test_base_mirror_copies_match_its_input_and_no_unit_is_diode_connected():
    mirror = PG_AMP.instance("bmirror")
    assert units(mirror, "x") == units(mirror, "vamp") == units(mirror, "input")
    gate = mirror.net("g")
    assert all(mirror.net(f"d{branch}") != gate for branch, _ in mirror.primitive.branches)


def test_loop_pair_steers_gb_against_its_active_load():
    loop, load, mirror = PG_AMP.instance("bpair"), PG_AMP.instance("bload"), PG_AMP.instance("bmirror")
    assert (loop.net("ba"), loop.net("bb")) == ("vcmi", "br")
    assert loop.net("ea") == loop.net("eb") == PG_AMP.instance("bbias").net("dota")
    # the sense side feeds the load's diode, whose copy meets the reference side's collector on gb
    assert loop.net("cb") == load.net("ddiode") == load.net("g") != mirror.net("g")
    assert loop.net("ca") == load.net("dout") == mirror.net("g")
    assert units(load, "diode") == units(load, "out")


def test_gb_has_no_dc_path_but_the_loop_and_a_series_zero():
    gb = PG_AMP.instance("bmirror").net("g")
    assert set(ports_on(gb)) == {"bmirror.g", "bpair.ca", "bload.dout", "rz.a"}
    zero = PG_AMP.instance("rz").net("b")
    # the capacitor's gate carries only the zero's node, and its channel sits at vdd
    assert set(ports_on(zero)) == {"rz.b", "bcap.g"}
    capacitor = PG_AMP.instance("bcap")
    assert {capacitor.net(port) for port in ("s", "dcap", "dcapb", "well")} == {"vdd"}


def test_loop_base_current_is_under_half_a_percent_of_the_replica_s():
    # bpair's sense base sits on br, so the input device also supplies it and the copies return it to X
    ptat_mirror, bias, tail = (PG_AMP.instance(name) for name in ("pbias", "bbias", "tail"))
    pair, loop = PG_AMP.instance("pair"), PG_AMP.instance("bpair")
    reference = bias.net("dref")
    loop_tail = units(ptat_mirror, branch_on(ptat_mirror, reference)) * units(bias, "ota") / units(bias, "ref")
    tail_unit = units(ptat_mirror, branch_on(ptat_mirror, tail.net("dref"))) / units(tail, "ref")
    replica = tail_unit * units(tail, branch_on(tail, pair.net("er")))
    assert (loop_tail / 2) / replica < 0.005, (loop_tail, replica)


# LOAD
def test_load_is_8_segments_and_the_fault_adds_a_quarter():
    load = PG_AMP.instance("rl")
    assert load.primitive is pg_amp.LOAD
    assert {load.net("a"), load.net("b")} == {"out", "vcmo"}
    assert pg_amp.LOAD.segments == 8

    added = [line for line in open(FAULT).read().splitlines() if line.startswith("+LOAD = ")]
    assert len(added) == 1, added
    segments = int(re.search(r"\bsegments=(\d+)", added[0]).group(1))
    assert segments == 10
    assert segments / pg_amp.LOAD.segments == pytest.approx(1.25)

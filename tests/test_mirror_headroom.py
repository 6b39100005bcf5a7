import os
import pathlib
import sys

import pytest

import script_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mirror_headroom.py"
CASE = ROOT / "tests" / "cases" / "headroom_core.spice"
sys.path.insert(0, str(ROOT / "scripts"))
import mirror_headroom as headroom  # noqa: E402

# The case holds two devices of M0, M1 and Mcut1, and one of every other group.
CASE_GROUPS = {
    "M0": (2, 40e-6),
    "M1": (2, 40e-6), "M2": (1, 20e-6), "M3": (1, 20e-6), "M4": (1, 20e-6),
    "Mcut1": (2, 10e-6), "Mcut2": (1, 5e-6), "Mcut3": (1, 5e-6), "Mcut4": (1, 5e-6),
    "rsil1": (1, None), "rsil2": (1, None), "rsil3": (1, None), "rsil4": (1, None),
}
PIN = 1.14
MIRROR_END = 0.85


def case(text=None):
    ports, devices = headroom.read_subcircuit(CASE.read_text() if text is None else text)
    return ports, headroom.find_groups(devices)


def bench_ports(ports):
    return headroom.port_nodes(ports, (ROOT / "spice" / "spelna.sp").read_text(), headroom.TEMPLATE.read_text())


def operating_point(groups, ports, drops=None, vds=None, vdss=None, cuts=None):
    """Final values keyed as the deck saves them.

    Each source and rsil vcc end sits 1 mV below the pin, each mirror unit has |Vds| 0.3 V
    and vdss 0.2 V, and each cut switch 1 mV across it, unless drops, vds, vdss or cuts
    name the device (volts).
    """
    drops, vds, vdss, cuts = drops or {}, vds or {}, vdss or {}, cuts or {}
    values = {headroom.voltage("vcc", ports): PIN}

    def node(name):
        return headroom.voltage(name, ports)

    for group in headroom.SOURCES + headroom.RESISTORS:
        for unit in groups[group]:
            values[node(unit.source)] = PIN - drops.get(unit.device, 1e-3)
    for group in headroom.MIRRORS:
        for unit in groups[group]:
            across = vds.get(unit.device, 0.3)
            values[node(unit.drain)] = values[node(unit.source)] - across
            values[headroom.device_value(unit.device, "vds")] = across
            values[headroom.device_value(unit.device, "vdss")] = vdss.get(unit.device, 0.2)
    for group in headroom.CUTS:
        for unit in groups[group]:
            end = values.setdefault(node(unit.source), MIRROR_END)
            values[node(unit.drain)] = end - cuts.get(unit.device, 1e-3)
    return values


def figures(**changes):
    ports, groups = case()
    ports = bench_ports(ports)
    return headroom.measure(groups, operating_point(groups, ports, **changes), ports)


# DEVICE GROUPS

def test_groups_of_the_case():
    _, groups = case()
    headroom.check_groups(groups, CASE_GROUPS)
    assert {name: len(units) for name, units in groups.items()} == {
        **{name: count for name, (count, _) in CASE_GROUPS.items()}, "dummy": 1}
    assert [unit.device for unit in groups["dummy"]] == ["x7"]
    found = {unit.device for units in groups.values() for unit in units}
    assert not found & {"x17", "x18", "x19", "x20", "xbias_xqref1"}


def test_source_is_the_vcc_end_in_either_order():
    _, groups = case()
    units = {unit.device: unit for group in groups.values() for unit in group}
    assert (units["x0"].source, units["x0"].drain) == ("vcc__label23xt2", "iref__label25xt0")
    assert (units["x1"].source, units["x1"].drain) == ("vcc__label23xt3", "iref__label25xt2")
    assert (units["x2"].source, units["x2"].drain) == ("vcc__label23xt4", "xbias_drain1__a_4224_22320t0")
    assert (units["x3"].source, units["x3"].drain) == ("vcc__label23xt5", "xbias_drain1__a_4224_22320t1")
    assert (units["x8"].source, units["x8"].drain) == ("xbias_drain1__a_4224_22320t2", "vb1__a_1794_14760t0")
    assert (units["x9"].source, units["x9"].drain) == ("xbias_drain1__a_4224_22320t3", "vb1__a_1794_14760t1")
    assert (units["x13"].source, units["x13"].drain) == ("vcc__label23xt10", "vc1__label4xt0")
    assert (units["x14"].source, units["x14"].drain) == ("vcc__label23xt11", "vc2__label9xt0")


def test_continuation_lines_are_joined():
    _, groups = case()
    assert [(unit.device, unit.width) for unit in groups["M3"]] == [("x5", pytest.approx(20e-6))]


def test_bench_nodes():
    ports, groups = case()
    ports = bench_ports(ports)
    assert (ports["vcc"], ports["gnd"], ports["iref"], ports["vc1"]) == ("vcc", "0", "iref", "xdut.vc1")
    assert headroom.voltage("vcc__label23xt2", ports) == "v(xdut.xcore.vcc__label23xt2)"
    assert headroom.voltage("vc3", ports) == "v(xdut.vc3)"
    assert headroom.device_value("x3", "vdss") == "@n.xdut.xcore.x3.nsg13_lv_pmos[vdss]"
    names = headroom.probes(groups, ports)
    assert names[0] == "v(vcc)"
    assert len(names) == len(set(names))
    assert "@n.xdut.xcore.x5.nsg13_lv_pmos[vdss]" in names
    assert "@n.xdut.xcore.x0.nsg13_lv_pmos[vdss]" not in names


def test_bias_cell_counts_reject_the_case():
    _, groups = case()
    with pytest.raises(headroom.BenchError, match="M0: 2 devices of 40 um in all, where the bias cell has 4 of 80 um"):
        headroom.check_groups(groups)


def without(name):
    """The case without one device line and its continuation lines."""
    kept, dropping = [], False
    for line in CASE.read_text().splitlines():
        dropping = line.startswith(name + " ") or (dropping and line.startswith("+"))
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("device, group", [("X5", "M3"), ("X12", "Mcut4"), ("X15", "rsil3")])
def test_missing_group(device, group):
    _, groups = case(without(device))
    with pytest.raises(headroom.BenchError, match=f"found no {group}, "):
        headroom.check_groups(groups, CASE_GROUPS)


def test_rsil_of_any_size_but_one_a_stage():
    text = CASE.read_text().replace("X14 vcc__label23xt11 vc2__label9xt0 gnd__label26xt1 rsil l=3.45u w=2u",
                                    "X14 vcc__label23xt11 vc2__label9xt0 gnd__label26xt1 rsil l=15.525u w=9u")
    _, groups = case(text)
    headroom.check_groups(groups, CASE_GROUPS)
    _, groups = case(text.replace(".ends", "X21 vc2 vcc gnd rsil l=3.45u w=2u\n.ends"))
    with pytest.raises(headroom.BenchError, match="rsil2: 2 devices, where the core has 1"):
        headroom.check_groups(groups, CASE_GROUPS)


def test_group_short_of_a_device():
    _, groups = case(without("X2"))
    with pytest.raises(headroom.BenchError, match="M1: 1 devices of 20 um in all, where the bias cell has 2 of 40 um"):
        headroom.check_groups(groups, CASE_GROUPS)


@pytest.mark.parametrize("old, new, words", [
    ("X2 xbias_drain1__a_4224_22320t0", "X2 vb1", "its drain on vb1, not xbias_drain1 to 4"),
    ("X0 iref__label25xt0", "X0 xbias_gate", "its drain on xbias_gate, not iref"),
    ("X3 vcc__label23xt5", "X3 xbias_drain2", "has 0 ends on vcc, not one"),
    ("X4 xbias_drain2 xbias_gate", "X4 xbias_drain2 xbias_base1", "neither a mirror unit"),
    ("X10 xbias_drain2 xbias_release_b vb2", "X10 xbias_drain2 xbias_release_b vb3",
     "not between xbias_drainN and vbN"),
    ("X13 vc1__label4xt0 vcc__label23xt10", "X13 vc1__label4xt0 gnd", "not between vcN and vcc"),
])
def test_unexpected_connection(old, new, words):
    text = CASE.read_text()
    assert text.count(old) == 1
    with pytest.raises(headroom.BenchError, match=words):
        case(text.replace(old, new))


# SUPPLY DROPS

def test_mirror_drop_known():
    result, _ = figures(drops={"x5": 0.085})
    assert result["supply_drop_mirror_mv"] == pytest.approx(85.0, abs=1e-6)
    assert result["supply_drop_rsil_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("high, low", [("x0", "x6"), ("x6", "x0"), ("x2", "x3"), ("x3", "x2")])
def test_mirror_drop_worst_in_both_orders(high, low):
    result, report = figures(drops={high: 0.0425, low: 0.031})
    assert result["supply_drop_mirror_mv"] == pytest.approx(42.5, abs=1e-6)
    assert any(line.endswith(f"worst {high}") for line in report)


def test_mirror_drop_below_the_pin_is_positive():
    # A source above the pin gives a negative drop, and the worst is the largest.
    result, _ = figures(drops={"x2": -0.004, "x4": 0.0025})
    assert result["supply_drop_mirror_mv"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("high, low", [("x13", "x16"), ("x16", "x13")])
def test_rsil_drop_worst_in_both_orders(high, low):
    result, report = figures(drops={high: 0.0125, low: 0.004})
    assert result["supply_drop_rsil_mv"] == pytest.approx(12.5, abs=1e-6)
    assert result["supply_drop_mirror_mv"] == pytest.approx(1.0, abs=1e-6)
    assert any(line.startswith("rsil") and f"{high}, vcc end 12.500 mV" in line for line in report)


# MIRROR HEADROOM

def test_headroom_known():
    result, _ = figures(vds={"x5": 0.2}, vdss={"x5": 0.235})
    assert result["mirror_headroom_mv"] == pytest.approx(-35.0, abs=1e-6)


@pytest.mark.parametrize("vdss", [0.235, -0.235])
def test_headroom_of_a_unit_listed_source_first(vdss):
    result, _ = figures(vds={"x3": 0.2}, vdss={"x3": vdss})
    assert result["mirror_headroom_mv"] == pytest.approx(-35.0, abs=1e-6)


@pytest.mark.parametrize("least, other", [("x2", "x6"), ("x6", "x2"), ("x4", "x5"), ("x5", "x4")])
def test_headroom_least_in_both_orders(least, other):
    result, report = figures(vds={least: 0.26, other: 0.24}, vdss={least: 0.215, other: 0.18})
    assert result["mirror_headroom_mv"] == pytest.approx(45.0, abs=1e-6)
    assert any(f"headroom 45.000 mV at least, {least} " in line for line in report)


def test_headroom_leaves_out_the_reference_units():
    result, _ = figures(drops={"x0": 0.3})
    assert result["mirror_headroom_mv"] == pytest.approx(100.0, abs=1e-6)


def test_device_vds_must_agree_with_the_nodes():
    ports, groups = case()
    ports = bench_ports(ports)
    values = operating_point(groups, ports)
    values[headroom.device_value("x4", "vds")] = 0.302
    with pytest.raises(headroom.BenchError, match="x4 of M2: |Vds| is 0.3000 V between its nodes"):
        headroom.measure(groups, values, ports)


# CUT SWITCHES

@pytest.mark.parametrize("high, low", [("x8", "x12"), ("x12", "x8")])
def test_cut_drop_worst_in_both_orders(high, low):
    result, _ = figures(cuts={high: 0.009, low: 0.004})
    assert result["cut_drop_mv"] == pytest.approx(9.0, abs=1e-6)


def test_cut_drop_of_either_sign():
    result, _ = figures(cuts={"x9": -0.0075, "x11": 0.005})
    assert result["cut_drop_mv"] == pytest.approx(7.5, abs=1e-6)


def test_settled_figures():
    start = {name: 10.0 for name in headroom.FIGURES}
    headroom.check_settled(start, {**start, "cut_drop_mv": 10.05})
    with pytest.raises(headroom.BenchError, match="mirror_headroom_mv moves -0.500 mV from 150 to 200 ns"):
        headroom.check_settled(start, {**start, "mirror_headroom_mv": 9.5})


# DECK AND DATA

def test_deck_gets_every_probe(tmp_path):
    names = [f"v(n{index})" for index in range(19)]
    deck = (tmp_path / headroom.write_deck(tmp_path, names)).read_text().splitlines()
    saves = [line.split()[1:] for line in deck if line.startswith("save ")]
    assert [len(words) for words in saves] == [8, 8, 3]
    assert sum(saves, []) == names
    assert f"wrdata {headroom.OUTPUT} {' '.join(names)}" in deck
    assert "probes" not in " ".join(deck)


def test_deck_template_without_its_probe_line(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text(headroom.TEMPLATE.read_text().replace("save probes\n", ""))
    with pytest.raises(headroom.BenchError, match="line 'save probes' found 0 times"):
        headroom.write_deck(tmp_path, ["v(vcc)"], template)


NAMES = ["v(vcc)", "@n.xdut.xcore.x3.nsg13_lv_pmos[vdss]"]


def table(tmp_path, rows, header=" time v(vcc) @n.xdut.xcore.x3.nsg13_lv_pmos[vdss]"):
    path = tmp_path / headroom.OUTPUT
    path.write_text("\n".join([header] + [" ".join(str(value) for value in row) for row in rows]) + "\n")
    return path


GOOD = [(1.50028e-07, 1.13, 0.2), (1.75e-07, 1.131, 0.21), (2e-07, 1.132, 0.22)]


def test_table_first_and_last(tmp_path):
    first, last = headroom.read_table(table(tmp_path, GOOD), NAMES)
    assert first == {"v(vcc)": 1.13, NAMES[1]: 0.2}
    assert last == {"v(vcc)": 1.132, NAMES[1]: 0.22}


@pytest.mark.parametrize("rows, header, words", [
    (GOOD, " time v(vcc)", "lacks column @n.xdut.xcore.x3.nsg13_lv_pmos[vdss]"),
    (GOOD[:1] + [(1.75e-07, "1.1x", 0.21)] + GOOD[2:], None, "line 3: not a number"),
    (GOOD[:1] + [(1.75e-07, 1.13)] + GOOD[2:], None, "line 3: 2 fields where the header has 3"),
    (GOOD[:2] + [(2e-07, "nan", 0.22)], None, "non-finite"),
    (GOOD[:2], None, "runs from 150 to 175 ns"),
    (GOOD[2:], None, "holds 1 rows"),
])
def test_bad_table(tmp_path, rows, header, words):
    path = table(tmp_path, rows) if header is None else table(tmp_path, rows, header)
    with pytest.raises(headroom.BenchError, match=words.replace("[", r"\[").replace("]", r"\]")):
        headroom.read_table(path, NAMES)


def test_missing_table(tmp_path):
    with pytest.raises(headroom.BenchError, match="cannot read headroom.txt"):
        headroom.read_table(tmp_path / headroom.OUTPUT, NAMES)


# SCRIPT

def environment(tmp_path, netlist):
    (tmp_path / "header.spice").write_text("* header\n")
    return {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "slow_cold",
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}


def fails(tmp_path, text, words):
    """The script must fail on this netlist before it simulates, print no figure and name the fault."""
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    result, found = script_run.run(SCRIPT, environment=environment(tmp_path, netlist))
    assert result.returncode != 0
    assert not found
    assert words in result.stderr, result.stderr
    assert not (tmp_path / "headroom.sp").exists()


def test_missing_netlist(tmp_path):
    fails(tmp_path, None, "cannot read the netlist")


def test_empty_netlist(tmp_path):
    fails(tmp_path, "", "holds no .subckt spelna_core")


def test_netlist_without_ends(tmp_path):
    fails(tmp_path, CASE.read_text().replace(".ends spelna_core", ""), ".subckt spelna_core has no .ends")


@pytest.mark.parametrize("old, new, words", [
    (" w=20u l=1u pre_layout=0\nX3", " w=ten l=1u pre_layout=0\nX3",
     "line 10: parameter 'w=ten' is not a name and a number"),
    ("X4 xbias_drain2 xbias_gate vcc__label23xt6 vcc__label23xt0 sg13_lv_pmos", "X4 sg13_lv_pmos",
     "line 12: a subcircuit instance needs two nodes and a model"),
    ("C0 vcc__label23xt0 gnd 2.5f", "C0 vcc__label23xt0 gnd", "expected two nodes and a value"),
    ("C0 vcc__label23xt0 gnd 2.5f", "Q0 c b e npn13g2", "cannot read 'Q0 c b e npn13g2'"),
    ("Rw1 vcc__label23xt0 vcc__label23xt1 1.5", "Rw1 vcc__label23xt0 vcc__label23xt1 1.5 tc1",
     "line 4: expected two nodes and a value"),
    ("rsil l=3.45u w=2u postsim=1\nX14", "rsil l=3.45u w=2u postsim=1 extra\nX14", "'extra' follows the parameters"),
    ("C0 vcc__label23xt0 gnd 2.5f", "C0 vcc__label23xt0 gnd 2.5f\n.include other.spice", "cannot read '.include"),
])
def test_garbled_netlist(tmp_path, old, new, words):
    text = CASE.read_text()
    assert text.count(old) == 1
    fails(tmp_path, text.replace(old, new), words)


def test_case_fails_the_bias_cell_counts(tmp_path):
    fails(tmp_path, CASE.read_text(), "M0: 2 devices of 40 um in all, where the bias cell has 4 of 80 um")


def test_missing_group_through_the_script(tmp_path):
    fails(tmp_path, without("X13"), "found no rsil1, rsil between vc1 and vcc")


def test_outside_signoff(tmp_path):
    result, found = script_run.run(SCRIPT, environment={"PATH": os.environ["PATH"]})
    assert result.returncode != 0 and not found
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_refuses_arguments():
    result, found = script_run.run(SCRIPT, "cells.spice")
    assert result.returncode == 2 and not found

"""The loop, stage and headroom benches compose the amplifier from its blocks, so they must equal it apart from the probe."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def spice_lines(text):
    """Whole lines, continuations joined, comments and control blocks dropped."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(path, name):
    """Ports and {instance: (cell, nodes)} of one .subckt in a SPICE file."""
    ports, instances, inside = None, {}, False
    for line in spice_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            instances[words[0].lower()] = (words[-1], tuple(words[1:-1]))
    if ports is None:
        raise AssertionError(f"{path} has no .subckt {name}")
    return ports, instances


def composed(path, cells, probe=True):
    """The instances of CELLS at the top of a deck, with every probe source taken out and its nodes joined.

    A deck must hold a Tian probe when PROBE is true, and must hold none when it is false.
    """
    instances, joined, probes = {}, {}, []
    for line in spice_lines(path.read_text()):
        words = line.split()
        name = words[0].lower()
        if name.startswith(("vtian", "itian")):
            probes.append(name)
        if name.startswith("vtian"):
            joined[words[1]] = words[2]
        elif name[0] == "x" and words[-1] in cells:
            instances[name] = (words[-1], tuple(words[1:-1]))
    if probe and not joined:
        raise AssertionError(f"{path} holds no Tian probe")
    if not probe and probes:
        raise AssertionError(f"{path} holds a Tian probe ({', '.join(probes)})")

    def node(net):
        net = joined.get(net, net)
        return "vss" if net == "0" else net

    return {name: (cell, tuple(map(node, nodes))) for name, (cell, nodes) in instances.items()}


def expected(path, name, top_nets):
    ports, instances = subcircuit(path, name)
    rename = dict(zip(ports, top_nets))
    return {instance: (cell, tuple(rename.get(net, net) for net in nodes)) for instance, (cell, nodes) in instances.items()}


CORE = ROOT / "spice" / "ed_core.spice"
DRIVE = ROOT / "spice" / "eupnea_drive.spice"
CORE_NETS = ["vdd", "vddo", "vss", "vip", "vim", "outp", "outm", "vocm", "vbn", "vbp", "pd", "pdb", "lpb"]
DRIVE_NETS = ["vdd", "vddo", "vss", "inp", "inm", "outp", "outm", "vocm", "ibias", "pd", "lp"]


@pytest.mark.parametrize("bench", ["cm1", "cm2"])
def test_common_mode_bench_composes_ed_core(bench):
    core = expected(CORE, "ed_core", CORE_NETS)
    deck = composed(ROOT / "benches" / f"{bench}.sp", {cell for cell, _ in core.values()})
    assert deck == core


@pytest.mark.parametrize("bench", ["stage_ac", "headroom"])
def test_operating_point_bench_composes_ed_core_without_probe(bench):
    core = expected(CORE, "ed_core", CORE_NETS)
    deck = composed(ROOT / "benches" / f"{bench}.sp", {cell for cell, _ in core.values()}, probe=False)
    assert deck == core


def test_loop_bench_composes_eupnea_drive():
    drive = expected(DRIVE, "eupnea_drive", DRIVE_NETS)
    deck = composed(ROOT / "benches" / "loop.sp", {cell for cell, _ in drive.values()})
    assert deck == drive


def test_core_is_its_three_leaves():
    _, instances = subcircuit(CORE, "ed_core")
    assert sorted(cell for cell, _ in instances.values()) == ["ed_cmfb", "ed_stage1", "ed_stage2"]


@pytest.mark.parametrize("bench, tie, swapped, probe", [
    ("cm1", "vtianp xp vo1p", "vtianp xp vo1m", True),
    ("stage_ac", "vo1p vo1m vo1p vo1m vbn", "vo1p vo1m vo1m vo1p vbn", False),
])
def test_swapped_tie_is_caught(tmp_path, bench, tie, swapped, probe):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    changed = deck.replace(tie, swapped, 1)
    assert changed != deck
    (tmp_path / f"{bench}.sp").write_text(changed)
    core = expected(CORE, "ed_core", CORE_NETS)
    assert composed(tmp_path / f"{bench}.sp", {cell for cell, _ in core.values()}, probe) != core


def test_deck_without_probe_fails(tmp_path):
    deck = (ROOT / "benches" / "cm2.sp").read_text()
    (tmp_path / "cm2.sp").write_text(re.sub(r"(?m)^[vi]tian.*\n", "", deck))
    with pytest.raises(AssertionError, match="no Tian probe"):
        composed(tmp_path / "cm2.sp", {"ed_stage1", "ed_stage2", "ed_cmfb"})


def test_probe_in_stage_bench_fails(tmp_path):
    deck = (ROOT / "benches" / "stage_ac.sp").read_text()
    probed = deck.replace("x2 vdd vddo 0 vo1p vo1m outp outm vcmfb ed_stage2",
                          "x2 vdd vddo 0 vo1p vo1m outp outm xc ed_stage2\nvtian xc vcmfb dc 0 ac 1", 1)
    assert probed != deck
    (tmp_path / "stage_ac.sp").write_text(probed)
    with pytest.raises(AssertionError, match="holds a Tian probe"):
        composed(tmp_path / "stage_ac.sp", {"ed_stage1", "ed_stage2", "ed_cmfb"}, probe=False)

"""The delay cell: refusals, its devices, its views and its edges on the schematic."""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

import designs
from louver import cli, ports, ringcheck
from louver.primitives.delay import NFET, PFET
from louver.tech import limits, spice_name
from louver.writers import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402
from shared import refused  # noqa: E402

VDD = 1.5
CELL = designs.CELLS["delay_rise_s2"]
MIRROR = replace(CELL, name="delay_fall_s2", delays="fall")

P_LEAST_L = limits(PFET)[0] / 1000


# refusals

@pytest.mark.parametrize("changes, field, value", [
    (dict(stages=3), "stages", "3"),
    (dict(stages=0), "stages", "0"),
    (dict(stages=True), "stages", "True"),
    (dict(stages=2.0), "stages", "2.0"),
    (dict(delays="both"), "delays", "'both'"),
    (dict(slow_l=limits(NFET)[0] / 1000), "slow_l", "0.15"),
    (dict(nfast_w=0.4213), "nfast_w", "0.4213"),
    (dict(load_fingers=-1), "load_fingers", "-1"),
    (dict(load_fingers=1.5), "load_fingers", "1.5"),
    (dict(load_w=40.0, load_l=20.2, load_fingers=3), "load_w", "40.0"),
    (dict(name="delay rise"), "name", "'delay rise'"),
    (dict(kit="nokit"), "kit", "'nokit'"),
], ids=["stages_odd", "stages_0", "stages_bool", "stages_float", "delays", "slow_l_pfet",
        "off_grid", "load_negative", "load_half", "load_undrawable", "name", "kit"])
def test_refused(changes, field, value):
    refused(lambda: replace(CELL, **changes), field, value)


@pytest.mark.parametrize("changes", [
    dict(slow_l=P_LEAST_L),
    dict(stages=4),
    dict(load_fingers=0),
], ids=["slow_l", "stages_4", "no_load"])
def test_accepted(changes):
    replace(CELL, **changes)


# devices

def devices(path: Path, name: str) -> list[tuple[str, float, float, str, str, str, str]]:
    """Every transistor of the top cell as (model, w, l, D, G, S, B) on the top cell's nets,
    less the dummies, whose gates are tied to their sources."""
    blocks = {block: lines for block, lines in cli.subcircuit_blocks(path)}
    found = []
    for line in blocks[name][1:-1]:
        *nets, child = line.split()[1:]
        child_ports = blocks[child][0].split()[2:]
        on = dict(zip(child_ports, nets))
        for device in blocks[child][1:-1]:
            words = device.split()
            drain, gate, source, bulk = (on[port] for port in words[1:5])
            sizes = dict(word.split("=") for word in words[6:])
            if gate != source:
                found.append((words[5], float(sizes["w"]), float(sizes["l"]),
                              drain, gate, source, bulk))
    return found


@pytest.mark.parametrize("cell", [CELL, MIRROR, replace(CELL, name="delay_s4", stages=4)],
                         ids=lambda cell: cell.name)
def test_each_stage_holds_its_devices(cell, tmp_path):
    path = tmp_path / f"{cell.name}.spice"
    spice.write(cell.draw().at_origin(), path)
    found = devices(path, cell.name)
    nfet, pfet = spice_name(NFET), spice_name(PFET)
    outputs = [f"X{stage}" for stage in range(1, cell.stages)] + ["OUT"]
    inputs = ["IN"] + outputs[:-1]
    for stage, (net_in, net_out) in enumerate(zip(inputs, outputs), start=1):
        slow_n = (stage % 2 == 1) == (cell.delays == "rise")
        drivers = sorted(d for d in found if d[4] == net_in and d[3] == net_out)
        n_size = (cell.slow_w, cell.slow_l) if slow_n else (cell.nfast_w, cell.nfast_l)
        p_size = (cell.pfast_w, cell.pfast_l) if slow_n else (cell.slow_w, cell.slow_l)
        assert drivers == [(nfet, *n_size, net_out, net_in, "VSS", "VSS"),
                           (pfet, *p_size, net_out, net_in, "VDD", "VDD")], stage
        model, rail = (nfet, "VSS") if slow_n else (pfet, "VDD")
        loads = [d for d in found if d[4] == net_out and d[3] in ("VDD", "VSS")]
        assert loads == [(model, cell.load_w, cell.load_l, rail, net_out, rail, rail)] \
            * cell.load_fingers, stage
    assert len(found) == cell.stages * (2 + cell.load_fingers)


# views

def test_built_views(tmp_path):
    cli.build(CELL.name, tmp_path)
    layout = cli.check_gds(cli.view(tmp_path, CELL.name, "gds"), CELL.name)
    lef = cli.view(tmp_path, CELL.name, "lef")
    assert set(ports.lef_pins(lef, CELL.name)) == {"IN", "OUT", "VDD", "VSS"}
    assert ports.check(CELL.name, cli.view(tmp_path, CELL.name, "spice"), lef) == CELL.ports
    result = ringcheck.check(layout.top_cell())
    assert not result.findings, result.findings
    assert result.loops == 3 * CELL.stages


# edges on the schematic at tt

@pytest.fixture(scope="module", params=[CELL, MIRROR], ids=["rise", "fall"])
def edges(request, tmp_path_factory):
    cell = request.param
    folder = tmp_path_factory.mktemp(cell.name)
    netlist = folder / f"{cell.name}.spice"
    spice.write(cell.draw().at_origin(), netlist)
    rise = cell.delays == "rise"
    values = dict(spice=netlist, cell=cell.name, rest=0 if rise else VDD,
                  active=VDD if rise else 0, short="0.5n", half=VDD / 2,
                  lead="RISE" if rise else "FALL", trail="FALL" if rise else "RISE")
    text = (CASES / "delay_edges.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    deck = folder / "delay_edges.sp"
    deck.write_text(text)
    return cell, study.run(deck, "tt", 27, VDD)


def test_one_edge_delayed(edges):
    cell, figures = edges
    slow, fast = figures["lead_delay"], figures["trail_delay"]
    delays = f"{cell.name}: delayed edge {slow * 1e9:.3f} ns, other edge {fast * 1e9:.3f} ns"
    assert slow > 4 * fast, delays
    # the fast devices given to delay_rise_s2 pass the other edge in about 0.4 ns at tt
    assert fast < 0.5e-9, delays


def test_short_pulse_swallowed(edges):
    _, figures = edges
    assert figures["long_swing"] > VDD / 2
    assert figures["short_swing"] < VDD / 2

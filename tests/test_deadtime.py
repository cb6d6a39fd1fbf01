"""The dead-time controller: its devices, its views and its logic on the schematic."""

import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

import designs
from designs.deadtime import NFET, PFET
from louver import cli, ports, ringcheck
from louver.tech import spice_name

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402
from shared import refused  # noqa: E402

VDD = 1.5
CELL = designs.CELLS["rrg_deadtime"]
PORTS = ("PWM", "EN", "READY", "SW_T", "SW_B", "VDD", "VSS")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("deadtime")
    cli.build(CELL.name, out)
    return out


# refusals

@pytest.mark.parametrize("changes, field, value", [
    (dict(nor_p=CELL.nor_n), "nor_p", NFET),
    (dict(gate_n=CELL.gate_p), "gate_n", PFET),
    (dict(delay=replace(CELL.delay, delays="rise")), "delay", "rise"),
], ids=["nor_p", "gate_n", "delay"])
def test_refused(changes, field, value):
    refused(lambda: replace(CELL, **changes), field, value)


# devices

def flatten(blocks: dict, name: str, on: dict, path: str = "") -> list:
    """Every transistor below `name` as (path, model, w, l, D, G, S, B), its nets named
    as in the top cell or else by the path of the instance that holds them."""
    def named(net: str) -> str:
        return on.get(net, f"{path}/{net}" if path else net)

    found = []
    for line in blocks[name][1:-1]:
        words = line.split()
        if words[-1] not in blocks:
            terminals = tuple(named(net) for net in words[1:5])
            sizes = dict(word.split("=") for word in words[6:])
            found.append((path, words[5], float(sizes["w"]), float(sizes["l"]), *terminals))
            continue
        *nets, child = words[1:]
        inner = dict(zip(blocks[child][0].split()[2:], map(named, nets)))
        found += flatten(blocks, child, inner, f"{path}/{words[0]}")
    return found


def test_devices_and_their_nets(built):
    path = cli.view(built, CELL.name, "spice")
    blocks = {block: lines for block, lines in cli.subcircuit_blocks(path)}
    top = {line.split()[0]: line.split()[1:] for line in blocks[CELL.name][1:-1]}
    assert top["XDELAYT"] == ["TRAW", "DT", "VDD", "VSS", "rrg_delay"]
    assert top["XDELAYB"] == ["BRAW", "DB", "VDD", "VSS", "rrg_delay"]

    # fingers of one device share all four nets; dummies have their gate on their source
    totals = Counter()
    for where, model, w, l, *terminals in flatten(blocks, CELL.name, {}):
        if not where.startswith("/XDELAY") and terminals[1] != terminals[2]:
            totals[(model, l, *terminals)] += w
    found = sorted((model, round(w, 3), l, *terminals)
                   for (model, l, *terminals), w in totals.items())

    n, p = spice_name(NFET), spice_name(PFET)
    expected = [
        (n, 0.84, 0.15, "PWMB", "PWM", "VSS", "VSS"), (p, 1.68, 0.35, "PWMB", "PWM", "VDD", "VDD"),
    ]
    for side, command, inputs in (("T", "PWMBH", ("PWM", "EN", "READY")),
                                  ("B", "PWMH", ("PWMB", "EN", "READY"))):
        # the NAND3's nfets in series down to VSS, in the order of their gates
        chain = [command, f"G{side}X1", f"G{side}X2", "VSS"]
        expected += [(n, 1.26, 0.15, drain, gate, source, "VSS")
                     for gate, drain, source in zip(inputs, chain, chain[1:])]
        expected += [(p, 0.84, 0.35, command, gate, "VDD", "VDD") for gate in inputs]
    for side, gates, output in (("T", ("PWMBH", "BRAW", "DB"), "SW_T"),
                                ("B", ("PWMH", "TRAW", "DT"), "SW_B")):
        raw = f"{side}RAW"
        expected += [(n, 0.84, 0.15, raw, gate, "VSS", "VSS") for gate in gates]
        # the pfets in series from VDD, in the order of their gates
        chain = ["VDD", f"X{side}1", f"X{side}2", raw]
        expected += [(p, 3.0, 0.35, drain, gate, source, "VDD")
                     for gate, source, drain in zip(gates, chain, chain[1:])]
        expected += [(n, 1.0, 0.15, f"{side}1", raw, "VSS", "VSS"),
                     (p, 2.0, 0.35, f"{side}1", raw, "VDD", "VDD"),
                     (n, 3.0, 0.15, output, f"{side}1", "VSS", "VSS"),
                     (p, 6.0, 0.35, output, f"{side}1", "VDD", "VDD")]
    assert found == sorted(expected)


# views

def test_built_views(built):
    layout = cli.check_gds(cli.view(built, CELL.name, "gds"), CELL.name)
    lef = cli.view(built, CELL.name, "lef")
    assert CELL.ports == PORTS
    assert set(ports.lef_pins(lef, CELL.name)) == set(PORTS)
    assert ports.check(CELL.name, cli.view(built, CELL.name, "spice"), lef) == PORTS
    result = ringcheck.check(layout.top_cell())
    assert not result.findings, result.findings


# logic on the schematic at tt

def logic(built: Path, ready: float) -> dict[str, float]:
    values = dict(spice=cli.view(built, CELL.name, "spice"), ready=ready, half=VDD / 2)
    text = (CASES / "deadtime_logic.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    deck = built / f"deadtime_logic_{ready:g}.sp"
    deck.write_text(text)
    return study.run(deck, "tt", 27, VDD)


@pytest.fixture(scope="module")
def switching(built):
    figures = logic(built, VDD)
    dead = f"dead times {figures['dead_bt'] * 1e9:.3f} ns (SW_B to SW_T), " \
           f"{figures['dead_tb'] * 1e9:.3f} ns (SW_T to SW_B)"
    return figures, dead


@pytest.mark.xfail(strict=True, reason="louver:miss:deadtime_schematic_rows: the delay is sized on "
                   "the extracted cell, and the schematic gives 0.75 ns at tt")
def test_dead_times_meet_the_rows_on_the_schematic(switching):
    figures, dead = switching
    assert 1e-9 < figures["dead_bt"] < 4e-9, dead
    assert 1e-9 < figures["dead_tb"] < 4e-9, dead


def test_dead_times(switching):
    # The schematic has none of the wiring that sets about two thirds of each delay on the
    # layout, so it is held to a break before the make and to equal sides, not to the rows.
    figures, dead = switching
    assert 0.5e-9 < figures["dead_bt"] < 4e-9, dead
    assert 0.5e-9 < figures["dead_tb"] < 4e-9, dead
    assert figures["dead_bt"] == pytest.approx(figures["dead_tb"], rel=0.05), dead
    assert min(figures["sw_t_max"], figures["sw_b_max"]) > 0.9 * VDD, figures


def test_not_ready_holds_both_off(built):
    figures = logic(built, 0)
    assert max(figures["sw_t_max"], figures["sw_b_max"]) < 0.1 * VDD, figures

"""Review runs on the ramp core: tail and pair headroom, supply near full duty and V_R
jitter."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402

TWO_POINTS = """\
* Charging current at two values of V_EA
{{lib}}
.include {{root}}/build/spice/rrg_core.spice
.option temp={{temp}}
Vdd vdd 0 {{vdd}}
Vea vea 0 {lo}
Vclkp clkp 0 0
Vpwm pwm 0 {{vdd}}
Vramp ramp 0 0.1
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
.control
set num_threads=1
op
let ichg_lo_ua = 1e6 * i(Vramp)
alter Vea dc = {hi}
op
let ichg_hi_ua = 1e6 * i(Vramp)
let ichg_lo_ua = op1.ichg_lo_ua
print ichg_lo_ua ichg_hi_ua
.endc
.end
"""


def figures(deck: Path, corner: str, temp: float, vdd: float, *names: str) -> dict[str, float]:
    result = study.run(deck, corner, temp, vdd)
    # A missing figure fails outright rather than as an assertion, so that it cannot pass
    # for the expected miss of an xfail test.
    missing = [name for name in names if name not in result]
    if missing:
        where = f"{corner}, {temp:g} C, {vdd:g} V"
        pytest.fail(f"{deck.name} printed no {' '.join(missing)} at {where}")
    return result


@pytest.fixture(scope="module")
def made():
    assert (ROOT / "build" / "spice" / "rrg_core.spice").is_file(), "run make first"


# tail headroom

@pytest.fixture(scope="module")
def room(made):
    return figures(CASES / "tail_room.sp", "sf", -40, 1.35, "vea_85_v", "room_lo_v",
                   "room_85_v")


def test_tail_room_at_the_bottom_of_v_ea(room):
    print(f"room_lo_v = {room['room_lo_v']:.4f}")
    assert room["room_lo_v"] >= 0.15


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="louver:miss:tail_room_85 VDD - V(CS) is 0.128 V at a duty of 0.85 "
                   "(sf, -40 C, 1.35 V), under 0.15 V")
def test_tail_room_at_a_duty_of_0_85(room):
    print(f"room_85_v = {room['room_85_v']:.4f} at V_EA = {room['vea_85_v']:.4f}")
    assert room["room_85_v"] >= 0.15


# pair headroom with the whole tail in the fold (finding T2)

def test_pair_stays_saturated_at_fs_hot_and_the_low_rail(made):
    point = figures(CASES / "pair_room.sp", "fs", 125, 1.35, "pair_sd_v", "fold_gs_v",
                    "ichg_ua")
    print(f"pair_sd_v = {point['pair_sd_v']:.4f}, fold_gs_v = {point['fold_gs_v']:.4f}, "
          f"ichg_ua = {point['ichg_ua']:.1f}")
    assert point["fold_gs_v"] <= 0.55
    assert point["pair_sd_v"] >= 0.10


# supply near full duty

def supply(vea: float, folder: Path) -> dict[str, float]:
    deck = folder / f"supply_{vea:.5f}.sp"
    deck.write_text((CASES / "supply_near_full_duty.sp").read_text().replace("{vea}", f"{vea:.5f}"))
    return figures(deck, "ff", -40, 1.65, "duty", "supply_ua")


def test_supply_just_below_full_duty(made, tmp_path):
    with ThreadPoolExecutor(max_workers=1) as pool:
        # The duty-1 point runs beside the search, so never more than two ngspice at once.
        full = pool.submit(supply, 1.05, tmp_path)

        lo, hi = 0.70, 0.85
        found = None
        for _ in range(6):
            vea = (lo + hi) / 2
            point = supply(vea, tmp_path)
            print(f"V_EA = {vea:.5f}: duty = {point['duty']:.4f}, "
                  f"supply_ua = {point['supply_ua']:.1f}")
            if 0.95 <= point["duty"] <= 0.99:
                found = point
                break
            if point["duty"] < 0.95:
                lo = vea
            else:
                hi = vea
        at_one = full.result()

    print(f"V_EA = 1.05: duty = {at_one['duty']:.4f}, supply_ua = {at_one['supply_ua']:.1f}")
    assert found is not None, f"no V_EA in {lo:.4f} V to {hi:.4f} V gave a duty of 0.95 to 0.99"
    assert found["supply_ua"] <= 400
    assert found["supply_ua"] >= at_one["supply_ua"] - 5


# V_R jitter

@pytest.fixture(scope="module")
def jitter(made):
    return figures(CASES / "vr_jitter.sp", "tt", 27, 1.5, "vea_85_v", "ichg_85_ua",
                   "sensitivity_per_v", "vr_jitter_ps")


def test_vr_jitter_within_its_share(jitter):
    print(f"vr_jitter_ps = {jitter['vr_jitter_ps']:.2f}, "
          f"sensitivity_per_v = {jitter['sensitivity_per_v']:.3f}")
    # 23 ps for the modulator, less 20 ps for the rest of the chain, in quadrature
    assert jitter["vr_jitter_ps"] < (23**2 - 20**2) ** 0.5


def test_sensitivity_matches_two_points(jitter, tmp_path):
    step = 0.005
    vea = jitter["vea_85_v"]
    deck = tmp_path / "two_points.sp"
    deck.write_text(TWO_POINTS.format(lo=f"{vea - step:.6f}", hi=f"{vea + step:.6f}"))
    points = figures(deck, "tt", 27, 1.5, "ichg_lo_ua", "ichg_hi_ua")
    by_hand = (points["ichg_lo_ua"] - points["ichg_hi_ua"]) / (2 * step) / jitter["ichg_85_ua"]
    print(f"sensitivity_per_v = {jitter['sensitivity_per_v']:.3f}, by hand {by_hand:.3f}")
    assert jitter["sensitivity_per_v"] == pytest.approx(by_hand, rel=0.10)


# a missing figure

def test_a_missing_figure_fails_by_name(monkeypatch):
    monkeypatch.setattr(study, "run", lambda *args: {"vea_85_v": 0.6})
    with pytest.raises(pytest.fail.Exception, match="tail_room.sp printed no room_85_v"):
        figures(CASES / "tail_room.sp", "sf", -40, 1.35, "vea_85_v", "room_85_v")

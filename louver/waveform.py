"""ngspice raw files, and the duty and supply figures the sweep bench takes from their samples."""

from __future__ import annotations

import bisect
import math
import re
import struct
from dataclasses import dataclass
from pathlib import Path

from louver import LouverError

# A window may end this far past the last sample, because start + count * period
# rarely lands exactly on the stop time of the transient.
SLACK = 1e-12

# V_EA steps closer than this to the middle of the range count as a tie
TIE = 1e-9

REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points", "variables")
TITLE = re.compile(rb"^Title:", re.M)


class WaveformError(LouverError):
    """A raw file that cannot be read, or samples that give no figure."""


@dataclass
class Raw:
    title: str
    plotname: str
    variables: list[str]
    columns: dict[str, list[float]]

    def vector(self, name: str) -> list[float]:
        key = name.lower()
        if key not in self.columns:
            raise WaveformError(f"vector: {name!r} is not in the {self.plotname!r} plot, "
                                f"which holds {', '.join(self.variables)}")
        return self.columns[key]


def read_raw(path: Path) -> Raw:
    return read_plots(path)[-1]


def read_plots(path: Path) -> list[Raw]:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = read_plot(data, position, f"{path}: plot {len(plots) + 1}")
        plots.append(plot)
    if not plots:
        raise WaveformError(f"{path}: holds no plot")
    return plots


def read_plot(data: bytes, position: int, where: str) -> tuple[Raw, int]:
    # header lines up to Binary: or Values:
    fields: dict[str, str] = {}
    listed: list[str] = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{where}: the header ends before Binary: or Values:")
        line = data[position:end].decode("utf-8", "replace").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            form = line.strip()
            break
        if "variables" in fields:
            listed.append(line)
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (not fields and key != "title"):
            raise WaveformError(f"{where}: header line {line[:40]!r} is not a Title: or a field")
        fields[key] = value.strip()
        if key == "variables" and value.strip():
            listed.append(value)

    for key in REQUIRED:
        if key not in fields:
            raise WaveformError(f"{where}: the header has no {key.title()} line")
    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise WaveformError(f"{where}: Flags {fields['flags']!r} is not a real plot, "
                            f"and only real data is read")
    count = header_count(fields, "no. variables", where)
    points = header_count(fields, "no. points", where)
    names = []
    for index, line in enumerate(listed):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise WaveformError(f"{where}: variable line {line.strip()!r} is not "
                                f"'{index} name type'")
        names.append(words[1].lower())
    if len(names) != count:
        raise WaveformError(f"{where}: No. Variables is {count} but {len(names)} variables "
                            f"are listed")

    if form == "Binary:":
        values, position = binary_values(data, position, count, points, where)
    else:
        values, position = text_values(data, position, names, points, where)
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise WaveformError(f"{where}: {names[index % count]} at point {index // count} "
                                f"is {value}")

    columns = {name: values[index::count] for index, name in enumerate(names)}
    return Raw(fields["title"], fields["plotname"], names, columns), position


def header_count(fields: dict[str, str], key: str, where: str) -> int:
    text = fields[key]
    if not text.isdigit():
        raise WaveformError(f"{where}: {key.title()} {text!r} is not a count")
    return int(text)


def binary_values(data: bytes, position: int, count: int, points: int,
                  where: str) -> tuple[list[float], int]:
    # doubles, point after point, in the little-endian order of our hosts
    size = 8 * count * points
    block = data[position:position + size]
    if len(block) < size:
        raise WaveformError(f"{where}: truncated, the data holds {len(block) // (8 * count or 1)} "
                            f"of {points} points")
    position += size
    rest = data[position:]
    if rest.strip() and not rest.startswith(b"Title:"):
        raise WaveformError(f"{where}: the data does not end at the next plot or at the end "
                            f"of the file (truncated, or No. Points {points} is wrong)")
    return list(struct.unpack(f"<{count * points}d", block)), position


def text_values(data: bytes, position: int, names: list[str], points: int,
                where: str) -> tuple[list[float], int]:
    # each point is its index and then one value per variable
    following = TITLE.search(data, position)
    end = following.start() if following else len(data)
    words = data[position:end].decode("utf-8", "replace").split()
    width = len(names) + 1
    if len(words) < width * points:
        raise WaveformError(f"{where}: truncated, the data holds {len(words) // width} "
                            f"of {points} points")
    if len(words) > width * points:
        raise WaveformError(f"{where}: more values than {points} points of {len(names)} variables")

    values = []
    for point in range(points):
        row = words[point * width:(point + 1) * width]
        if row[0] != str(point):
            raise WaveformError(f"{where}: point {point} is numbered {row[0]!r}")
        for name, word in zip(names, row[1:]):
            try:
                values.append(float(word))
            except ValueError:
                raise WaveformError(f"{where}: {name} at point {point} reads {word!r}, "
                                    f"not a number") from None
    return values, end


def crossings(time: list[float], signal: list[float], level: float, rising: bool) -> list[float]:
    check_samples(time, signal, level, what="crossings")
    edges = [span[0] if rising else span[1] for span in high_spans(time, signal, level)]
    return [edge for edge in edges if math.isfinite(edge)]


def cycle_duties(time: list[float], signal: list[float], level: float, start: float,
                 period: float, count: int) -> list[float]:
    check_samples(time, signal, level, start, period, what="cycle_duties")
    window = cycle_window(time, start, period, count, "cycle_duties")
    spans = high_spans(time[window], signal[window], level)
    return [above / period for above in time_per_cycle(spans, start, period, count)]


def cycle_window(time: list[float], start: float, period: float, count: int,
                 what: str) -> slice:
    """The samples around `count` whole cycles from `start`, which must lie inside the record.
    Only these are read, because the sweep bench asks once per V_EA step."""
    stop = start + count * period
    if count < 1 or period <= 0 or start < time[0] - SLACK or stop > time[-1] + SLACK:
        raise WaveformError(f"{what}: fewer whole cycles than asked ({count} of "
                            f"{period:g} s from {start:g} s, with samples from {time[0]:g} "
                            f"to {time[-1]:g} s)")
    return slice(max(bisect.bisect_right(time, start) - 1, 0), bisect.bisect_left(time, stop) + 1)


def time_per_cycle(spans: list[tuple[float, float]], start: float, period: float,
                   count: int) -> list[float]:
    """The time that the sorted `spans` cover in each of `count` cycles from `start`."""
    ends = [span[1] for span in spans]
    covered = []
    for cycle in range(count):
        begin, end = start + cycle * period, start + (cycle + 1) * period
        inside = 0.0
        index = bisect.bisect_right(ends, begin)
        while index < len(spans) and spans[index][0] < end:
            inside += min(spans[index][1], end) - max(spans[index][0], begin)
            index += 1
        covered.append(inside)
    return covered


def fall_offsets(time: list[float], signal: list[float], level: float, start: float,
                 period: float, count: int) -> list[float]:
    """The time from each cycle's start to the first fall of `signal` through `level` in it.
    A cycle with no fall gives no offset, so it fails here rather than read as an edge."""
    check_samples(time, signal, level, start, period, what="fall_offsets")
    cycle_window(time, start, period, count, "fall_offsets")
    stop = start + count * period
    falls = [edge for edge in crossings(time, signal, level, rising=False)
             if start <= edge < stop]
    offsets = []
    for cycle in range(count):
        begin = start + cycle * period
        inside = [edge for edge in falls if begin <= edge < begin + period]
        if not inside:
            raise WaveformError(f"fall_offsets: no fall in the cycle from {begin:g} s")
        offsets.append(inside[0] - begin)
    return offsets


def edge_rms(offsets: list[float], least: int) -> float:
    """rms deviation of the edges from their mean position, over at least `least` edges."""
    check_finite(offsets, "edge_rms")
    if len(offsets) < least:
        raise WaveformError(f"edge_rms: {len(offsets)} edges, fewer than {least}")
    mean = sum(offsets) / len(offsets)
    return math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / len(offsets))


def high_spans(time: list[float], signal: list[float],
               level: float) -> list[tuple[float, float]]:
    # a level held at either end of the record extends without limit
    spans = []
    rise = -math.inf if signal[0] >= level else None
    for index in range(len(time) - 1):
        before, after = signal[index] >= level, signal[index + 1] >= level
        if before == after:
            continue
        instant = at_level(time, signal, index, level)
        if after:
            rise = instant
        else:
            spans.append((rise, instant))
            rise = None
    if rise is not None:
        spans.append((rise, math.inf))
    return spans


def at_level(time: list[float], signal: list[float], index: int, level: float) -> float:
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) / (s1 - s0) * (t1 - t0)


def average(time: list[float], signal: list[float], start: float, stop: float) -> float:
    check_samples(time, signal, start, stop, what="average")
    if start >= stop:
        raise WaveformError(f"average: window {start:g} to {stop:g} s is empty")
    if start < time[0] - SLACK or stop > time[-1] + SLACK:
        raise WaveformError(f"average: window {start:g} to {stop:g} s is outside the samples "
                            f"({time[0]:g} to {time[-1]:g} s)")

    inside = range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))
    points = ([(start, value_at(time, signal, start))]
              + [(time[index], signal[index]) for index in inside]
              + [(stop, value_at(time, signal, stop))])
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def value_at(time: list[float], signal: list[float], instant: float) -> float:
    if instant <= time[0]:
        return signal[0]
    if instant >= time[-1]:
        return signal[-1]
    index = bisect.bisect_right(time, instant) - 1
    t0, t1 = time[index], time[index + 1]
    return signal[index] + (signal[index + 1] - signal[index]) * (instant - t0) / (t1 - t0)


def check_samples(time: list[float], signal: list[float], *numbers: float, what: str) -> None:
    if len(time) != len(signal):
        raise WaveformError(f"{what}: {len(time)} times but {len(signal)} samples")
    if len(time) < 2:
        raise WaveformError(f"{what}: needs two samples or more, got {len(time)}")
    check_finite(time, what)
    check_finite(signal, what)
    check_finite(numbers, what)
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{what}: time runs backwards")


def check_finite(values, what: str) -> None:
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise WaveformError(f"{what}: value {index} is {value}")


def check_steps(values: list[float], what: str, least: int = 1) -> None:
    if len(values) < least:
        raise WaveformError(f"{what}: needs {least} step{'s' if least > 1 else ''} or more, "
                            f"got {len(values)}")
    check_finite(values, what)


# figures over the V_EA staircase, steps in rising V_EA order

def duty_min(duties: list[float]) -> float:
    check_steps(duties, "duty_min")
    return min(duties)


def duty_max(duties: list[float]) -> float:
    check_steps(duties, "duty_max")
    return max(duties)


def duty_drop_max(duties: list[float]) -> float:
    check_steps(duties, "duty_drop_max", least=2)
    return max(0.0, max(this - after for this, after in zip(duties, duties[1:])))


def duty_mid(veas: list[float], duties: list[float], vea_lo: float, vea_hi: float) -> float:
    if len(veas) != len(duties):
        raise WaveformError(f"duty_mid: {len(veas)} V_EA steps but {len(duties)} duties")
    check_steps(veas, "duty_mid")
    check_steps(duties, "duty_mid")
    check_finite((vea_lo, vea_hi), "duty_mid")

    # on a tie the lower V_EA wins, whatever rounding did to the two distances
    middle = (vea_lo + vea_hi) / 2
    nearest = min(abs(vea - middle) for vea in veas)
    step = min((vea, index) for index, vea in enumerate(veas)
               if abs(vea - middle) <= nearest + TIE)[1]
    return duties[step]


def supply_ua(currents_a: list[float]) -> float:
    check_steps(currents_a, "supply_ua")
    return max(currents_a) * 1e6


# settling after a V_EA step, whole cycles after the step's own cycle

# a duty this close to the edge of the band counts as inside it, whatever rounding did
BAND_TIE = 1e-9


def settle_cycles(duties: list[float], within: float = 0.01, final: int = 4) -> int:
    """Whole cycles before the duty stays within `within` of its final duty, the mean of the
    last `final` cycles. A hold whose last cycles still spread past `within`, or still creep
    by more than half of it, has no final duty, so it fails rather than read as settled."""
    if isinstance(final, bool) or not isinstance(final, int) or final < 1:
        raise WaveformError(f"settle_cycles: final {final!r} is not a count of cycles")
    if not (isinstance(within, (int, float)) and math.isfinite(within) and within > 0):
        raise WaveformError(f"settle_cycles: within {within!r} is not a positive duty")
    if len(duties) < final + 1:
        raise WaveformError(f"settle_cycles: {len(duties)} cycles, fewer than {final + 1}")
    check_finite(duties, "settle_cycles")

    settled = sum(duties[-final:]) / final
    inside = [abs(duty - settled) <= within + BAND_TIE for duty in duties]
    if not all(inside[-final:]):
        spread = max(abs(duty - settled) for duty in duties[-final:])
        raise WaveformError(f"settle_cycles: the last {final} cycles lie up to {spread:.4f} "
                            f"from their mean {settled:.4f}, past {within:g}")
    # a slow creep can keep every last cycle inside the band, so its trend must stay small too
    half = final // 2
    if half:
        trend = abs(sum(duties[-half:]) - sum(duties[-2 * half:-half])) / half
        if trend > within / 2 + BAND_TIE:
            raise WaveformError(f"settle_cycles: the last {final} cycles still creep by "
                                f"{trend:.4f} over {half} cycles, past {within / 2:g}")
    first = len(duties) - final
    while first > 0 and inside[first - 1]:
        first -= 1
    return first


def settle_worst(figures: list[int]) -> int:
    check_steps(figures, "settle_worst")
    return max(figures)


# dead time and overlap of the switch commands SW_T and SW_B

def dead_times(time: list[float], first: list[float], second: list[float], vdd: float,
               start: float, stop: float) -> list[float]:
    """Each dead time from `first` falling through vdd / 2 to `second` rising through it, one
    for every rise of `second` in [start, stop) that hands over from `first`. Where `first` is
    still high at the rise, the dead time is negative, minus the time until `first` falls. A
    rise with no fall of `first` since `second` last fell (a pulse of `first` that never came)
    gives no dead time, rather than one measured to a fall cycles earlier."""
    check_samples(time, first, vdd, start, stop, what="dead_times")
    check_samples(time, second, what="dead_times")
    if vdd <= 0:
        raise WaveformError(f"dead_times: vdd {vdd:g} V is not a supply")
    if start >= stop:
        raise WaveformError(f"dead_times: window {start:g} to {stop:g} s is empty")
    if start < time[0] - SLACK or stop > time[-1] + SLACK:
        raise WaveformError(f"dead_times: window {start:g} to {stop:g} s is outside the samples "
                            f"({time[0]:g} to {time[-1]:g} s)")

    level = vdd / 2
    spans = high_spans(time, first, level)
    ends = [span[1] for span in spans]
    falls = crossings(time, second, level, rising=False)
    rises = [edge for edge in crossings(time, second, level, rising=True)
             if start <= edge < stop]
    dead = []
    for rise in rises:
        index = bisect.bisect_right(ends, rise)
        if index < len(spans) and spans[index][0] <= rise:
            if math.isinf(ends[index]):
                raise WaveformError(f"dead_times: the first command is still high at the end of "
                                    f"the samples, so the overlap from {rise:g} s has no end")
            dead.append(rise - ends[index])
            continue
        before = bisect.bisect_left(falls, rise)
        since = falls[before - 1] if before else -math.inf
        if index and ends[index - 1] > since:
            dead.append(rise - ends[index - 1])
    if not dead:
        raise WaveformError(f"dead_times: the second command never rises after the first "
                            f"falls between {start:g} and {stop:g} s")
    return dead


def overlap_times(time: list[float], first: list[float], second: list[float], level: float,
                  start: float, period: float, count: int) -> list[float]:
    """The time in each cycle with both `first` and `second` at or above `level`."""
    check_samples(time, first, level, start, period, what="overlap_times")
    check_samples(time, second, what="overlap_times")
    window = cycle_window(time, start, period, count, "overlap_times")
    spans = common_spans(high_spans(time[window], first[window], level),
                         high_spans(time[window], second[window], level))
    return time_per_cycle(spans, start, period, count)


def common_spans(these: list[tuple[float, float]],
                 those: list[tuple[float, float]]) -> list[tuple[float, float]]:
    common = []
    i = j = 0
    while i < len(these) and j < len(those):
        begin = max(these[i][0], those[j][0])
        end = min(these[i][1], those[j][1])
        if begin < end:
            common.append((begin, end))
        if these[i][1] < those[j][1]:
            i += 1
        else:
            j += 1
    return common


def check_found(values: list[float], what: str, noun: str) -> None:
    if not values:
        raise WaveformError(f"{what}: no {noun}")
    check_finite(values, what)


def dead_worst(values: list[float], centre: float = 2e-9) -> float:
    """The dead time furthest from `centre` by ratio. A dead time of zero or below is further
    than every positive one, and the most negative of them is furthest."""
    check_found(values, "dead_worst", "dead times")
    if not (math.isfinite(centre) and centre > 0):
        raise WaveformError(f"dead_worst: centre {centre!r} is not a positive time")

    # on an exact tie the smaller dead time wins, so the figure does not depend on the order
    def distance(value: float) -> tuple[int, float, float]:
        if value <= 0:
            return 1, -value, -value
        return 0, max(value / centre, centre / value), -value

    return max(values, key=distance)


def overlap_worst(values: list[float]) -> float:
    check_found(values, "overlap_worst", "overlaps")
    return max(values)

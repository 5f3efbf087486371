import argparse
import math
import re
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from aucgmc import corners, filter as lpf, measure, render, segments, state, unit

VREF = 1.35
LOAD = "1p"
NODE2_TOLERANCE = 0.05  # V between node 2 and INN past which a state is not the unit's own
GLITCH_TARGET = 0.52  # V from VREF at a hand-over
GLITCH_WINDOW = 2e-6
TREND = 4e-6  # OUT before a hand-over, whose slope is taken out of the glitch
EDGE = 10e-9  # rise and fall of the bench's CLK, code and input steps
FILES = dict(first="first.ic", last="last.ic", data="data.txt")
COLUMNS = ["out", "inp", "inn", "vref", "clk", "n2_a", "n2_b", "hold_a", "hold_b", "idd"]
# Supply ramp of the start (ngspice's optran). A start with a segment string's inner node outside the
# rails is run again at the next step.
RAMP = dict(steps=(1e-6, 0.5e-6, 0.25e-6), stop=150e-6, rise=40e-6)
US = 1e-6
# tscale = 1 in a deck scales the segments for this corner, the one where the rows that set it run.
SCALED_CORNER = "ff_hot"


@dataclass(frozen=True)
class Sample:
    """Three samples of a first-order response, Delta apart from start."""
    start: float
    delta: float

    def times(self) -> tuple[float, float, float]:
        return self.start, self.start + self.delta, self.start + 2 * self.delta


class BenchError(measure.MeasureError):
    pass


# TIMELINES
# Times in s from the start of the transient. CLK is high at the start, so unit B auto-zeroes during the
# supply ramp and unit A is live with its hold node wherever the ramp left it, near VREF through Ch.
PINGPONG = dict(
    length=1377 * US,
    edges=[30 * US, 565 * US, 1165 * US, 1195 * US, 1335 * US, 1365 * US],
    offset_b=(430 * US, 530 * US),
    probe_at=530 * US,
    gain_b=Sample(540 * US, 8 * US),
    gain_a=Sample(575 * US, 8 * US),
    probe_off=600 * US,
    offset_a=(965 * US, 1065 * US),
    positive_at=1065 * US,
    negative_at=1205 * US,
    glitch=[(1165 * US, "b", -1), (1195 * US, "a", -1), (1335 * US, "b", 1), (1365 * US, "a", 1)],
    tmax=5 * US,
)
# The offset form: the pingpong bench up to unit A's reading, for offset rows that have no glitch row.
PINGPONG_OFFSET = dict(PINGPONG, length=PINGPONG["offset_a"][1] + 5 * US, edges=PINGPONG["edges"][:2], glitch=[])
# The long form for the datasheet: CLK at 1 kHz, each level held for a whole half period, and every
# figure read from the last 0.1 ms of a half period.
PINGPONG_LONG = dict(
    length=4520 * US,
    edges=[500 * US * k for k in range(1, 10)],
    offset_b=(900 * US, 1000 * US),
    offset_a=(1400 * US, 1500 * US),
    probe_at=1500 * US,
    gain_a=(2400 * US, 2500 * US),
    gain_b=(1900 * US, 2000 * US),
    positive_at=2500 * US,
    negative_at=3600 * US,
    glitch=[(3000 * US, "a", -1), (3500 * US, "b", -1), (4000 * US, "a", 1), (4500 * US, "b", 1)],
    tmax=5 * US,
)
STEP_INPUT = 0.01  # V either side of INP = INN
# Band codes around 5 kHz at ss_cold, tt, ff_hot and ff_hot with scaled segments, each next to its
# neighbour, with the carries into bit 3 and bit 4 among them. R(b) and C are shared, so unit B alone
# gives them.
LADDER = [7, 8, 9, 10, 13, 14, 15, 16, 22, 23, 24, 25, 32, 33]
LADDER_INPUT = 5  # steps of STEP_INPUT, so that OUT moves 0.15 to 0.27 V at these codes
LADDER_PERIOD = 32 * US
LADDER_SAMPLE = Sample(6 * US, 12 * US)  # after each code change
# The gain on both sides of the mid-scale carry of g comes from a low and a high level at each code, in the
# same order, so that the two codes see the same transitions and the extrapolations err alike. It is taken
# at b = 0, where a level settles within 60 us, and the step is scaled to b = 128 by the gain there. The
# scaling takes the relative step to be the same at every b: R(b) / R1 does not depend on g, but the mirror
# banks' output resistance, in parallel with R(b) and not the same at g = 63 and 64, weighs more against
# R(128) than against R(0) and is left out (doc/filter.md, "Step resolution"). A change of g alone moves OUT
# by the part of the unit's raw imbalance that the held correction no longer matches (about 3 mV at b = 128
# at tt), which the level pairs take out.
CARRY = (64, 63)
CARRY_LEVEL = 60 * US
CARRY_SAMPLE = Sample(20 * US, 12 * US)  # after each level change


def _carry(start: float, first: int) -> tuple[list, list, dict]:
    """Inputs, gain codes and samples of the four carry levels from start, the first at level first."""
    inputs, samples = [], {}
    for k, (code, level) in enumerate([(CARRY[0], first), (CARRY[0], -first), (CARRY[1], first), (CARRY[1], -first)]):
        time = start + k * CARRY_LEVEL
        inputs.append((time, level))
        samples[f"{'high' if level > 0 else 'low'}_{code}"] = Sample(time + CARRY_SAMPLE.start, CARRY_SAMPLE.delta)
    gains = [(start + 2 * CARRY_LEVEL, CARRY[1]), (start + 4 * CARRY_LEVEL, CARRY[0])]
    return inputs, gains, samples


def _step() -> dict:
    """Unit B live from the first edge with b = 0, the carry levels, b = 255, 128 and the band ladder, then
    unit A from the second edge with b = 0, the carry levels, b = 255 and 128."""
    block = 4 * CARRY_LEVEL
    carry_b, gains_b, samples_b = _carry(62 * US, -1)
    ladder_start = 425 * US + block
    ladder = [(ladder_start + k * LADDER_PERIOD, code) for k, code in enumerate(LADDER)]
    edge = ladder[-1][0] + LADDER_SAMPLE.start + 2 * LADDER_SAMPLE.delta + 4 * US
    a = edge - 425 * US
    carry_a, gains_a, samples_a = _carry(470 * US + a, 1)
    return dict(
        length=840 * US + a + block,
        edges=[20 * US, edge],
        input=[(0.0, -1), (40 * US, 1), *carry_b, (330 * US + block, -1)]
        + [(time, LADDER_INPUT * (-1) ** k) for k, (time, _) in enumerate(ladder)]
        + [(edge - 2 * US, -1), *carry_a, (745 * US + a + block, 1)],
        codes=[(0.0, 0), (62 * US + block, 255), (235 * US + block, 128), *ladder, (445 * US + a, 0),
               (470 * US + a + block, 255), (650 * US + a + block, 128)],
        gains=[(0.0, CARRY[0]), *gains_b, *gains_a],
        fastest=dict(b=Sample(50 * US, 5 * US), a=Sample(455 * US + a, 5 * US)),
        slowest=dict(b=Sample(72 * US + block, 80 * US), a=Sample(480 * US + a + block, 80 * US)),
        mid_high=dict(b=Sample(245 * US + block, 40 * US), a=Sample(755 * US + a + block, 40 * US)),
        mid_low=dict(b=Sample(340 * US + block, 40 * US), a=Sample(660 * US + a + block, 40 * US)),
        **{f"carry_{level}": dict(b=samples_b[level], a=samples_a[level])
           for level in ("high_64", "low_64", "high_63", "low_63")},
        ladder=[(code, Sample(time + LADDER_SAMPLE.start, LADDER_SAMPLE.delta)) for time, code in ladder],
        tmax=2 * US,
    )


STEP = _step()
STEP_GROUPS = ("fastest", "slowest", "mid_high", "mid_low", "carry_high_64", "carry_low_64", "carry_high_63",
               "carry_low_63")
BAND_RANGE = (1.0, 5.0)  # kHz, where adjacent band codes are compared
SUPPLY_CODE = (127, 128)
SUPPLY = dict(length=130 * US, edges=[10 * US, 70 * US], window=60 * US, static=10 * US, period=1e-3, tmax=2 * US)
# Power-up at b = 0 with both hold nodes tied to a rail through the supply ramp. CLK runs at 1 kHz from high, so
# unit B auto-zeroes first and unit A from the first edge on. Unit A is read 5 RC at ss_cold into its first live
# phase. Unit B is read at the end of its first live phase, because 5 RC after its edge OUT still carries a
# millivolt of the excursion that unit A made with its empty hold node, which the filter's promise of two CLK
# periods plus 5 RC does not include. A probe step on INP gives each unit's gain. Unit B's probe ends 350 us
# before unit A's auto-zero does, because a step of INP that late moved A's stored offset by 0.67 mV at ss_cold.
POWERUP_WINDOW = 10 * US
POWERUP_GAIN = Sample(8 * US, 8 * US)  # after the probe step
POWERUP_PROBE = 30 * US


def _powerup(edges: list[float], reads: dict[str, tuple[float, float]], length: float) -> dict:
    """A power-up timeline; reads gives each unit's offset reading and probe step times."""
    timeline = dict(length=length, edges=edges, release=2 * US, tmax=5 * US, probes=[])
    for name, (read, probe) in reads.items():
        timeline[f"offset_{name}"] = (read, read + POWERUP_WINDOW)
        timeline[f"gain_{name}"] = Sample(probe + POWERUP_GAIN.start, POWERUP_GAIN.delta)
        timeline["probes"].append((probe, probe + POWERUP_PROBE))
    return timeline


POWERUP = _powerup([500 * US, 1000 * US], dict(b=(950 * US, 620 * US), a=(1106 * US, 1116 * US)), 1146 * US)
# The long form reads each unit 5 RC at ss_cold after two CLK periods, as the filter promises.
POWERUP_LONG = _powerup([500 * US * k for k in range(1, 6)], dict(a=(2106 * US, 2116 * US), b=(2606 * US, 2616 * US)),
                        2646 * US)
POWERUP_COLUMNS = COLUMNS + ["tie_high", "tie_low"]
HOLD_TIED = 0.02  # V from VDD that a tied hold node may sit when its switch opens
GAIN_TARGET = 10.0
FIRST_AT = 1e-9  # the start state is written at the first breakpoint of the transient
LAST_BEFORE = 0.5e-6  # and the last state this long before the end


def nominal_gain(code: int, band: int, unit_params: Path = unit.PARAMS, params: Path = lpf.PARAMS) -> float:
    """G = K(g) R(b) / R1 from the segment counts."""
    strings = lpf.load(params)["strings"]
    r1 = unit.load(unit_params)["strings"]["r1"]
    return (72 + code) / 36 * (strings["fixed"] + band) / r1


def _pwl(points: list[tuple[float, float | str]]) -> str:
    return " ".join(f"{t:.9g} {v}" for t, v in points)


def _code_pwl(schedule: list[tuple[float, int]], bit: int) -> str:
    """One code bit over a schedule of (time, code), with EDGE-long steps."""
    level = lambda code: "{vdd}" if (code // 2 ** bit) % 2 else "0"
    points = [(0.0, level(schedule[0][1]))]
    for k in range(1, len(schedule)):
        t, code = schedule[k]
        points += [(t, level(schedule[k - 1][1])), (t + EDGE, level(code))]
    return _pwl(points)


def _step_pwl(levels: list[tuple[float, float]]) -> str:
    """Levels held from each time on, with EDGE-long steps between them."""
    points = [(0.0, f"{levels[0][1]:g}")]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        points += [(time, f"{before:g}"), (time + EDGE, f"{after:g}")]
    return _pwl(points)


def _marks(times: list[float]) -> str:
    """A PWL with a corner at every time, which ngspice takes as breakpoints."""
    corners = sorted({round(time, 12) for time in times if time > 0})
    return _pwl([(0.0, 0)] + [(time, (k + 1) % 2) for k, time in enumerate(corners)])


def marks(bench: str) -> list[float]:
    """Every time at which a figure of the bench reads the record."""
    if bench in ("pingpong", "pingpong_long", "offset"):
        p = dict(pingpong=PINGPONG, pingpong_long=PINGPONG_LONG, offset=PINGPONG_OFFSET)[bench]
        times = [*p["offset_a"], *p["offset_b"], *_span(p["gain_a"]), *_span(p["gain_b"])]
        for edge, _, _ in p["glitch"]:
            times += [edge - TREND, edge, edge + GLITCH_WINDOW]
        return times
    if bench == "step":
        p = STEP
        samples = [sample for group in STEP_GROUPS for sample in p[group].values()]
        return [time for sample in samples + [sample for _, sample in p["ladder"]] for time in sample.times()]
    if bench == "supply":
        p = SUPPLY
        return [time for edge in p["edges"] for time in (edge + p["window"] - p["static"], edge + p["window"])]
    if bench in ("powerup", "powerup_long"):
        p = POWERUP if bench == "powerup" else POWERUP_LONG
        return [p["release"], *p["offset_a"], *p["offset_b"], *_span(p["gain_a"]), *_span(p["gain_b"])]
    raise ValueError(f"no filter bench named {bench!r}")


def _clock_pwl(edges: list[float]) -> str:
    """CLK from high, toggling at each edge."""
    points, level = [(0.0, "{vdd}")], 1
    for t in edges:
        new = 0 if level else 1
        points += [(t, "{vdd}" if level else "0"), (t + EDGE, "{vdd}" if new else "0")]
        level = new
    return _pwl(points)


def _gain_pwl(code: int, bit: int, schedule: list[tuple[float, int]] | None = None) -> str:
    """One gain code bit at a level, or over a schedule of (time, code)."""
    if schedule is not None:
        return f"pwl({_code_pwl(schedule, bit)})"
    return "{vdd}" if (code // 2 ** bit) % 2 else "0"


def _span(spec: "Sample | tuple") -> tuple[float, ...]:
    return spec.times() if isinstance(spec, Sample) else spec


def _final_script(name: str, spec: "Sample | tuple") -> str:
    """Control lines that set final_NAME from three samples of a first-order response or from a window mean."""
    if not isinstance(spec, Sample):
        return f"meas tran final_{name} avg v(out) from={spec[0]:g} to={spec[1]:g}"
    first, second, third = spec.times()
    return f"""meas tran y{name}1 find v(out) at={first:g}
meas tran y{name}2 find v(out) at={second:g}
meas tran y{name}3 find v(out) at={third:g}
let ratio_{name} = (y{name}3 - y{name}2) / (y{name}2 - y{name}1)
let final_{name} = y{name}1 + (y{name}2 - y{name}1) / (1 - ratio_{name})"""


def _final(t: numpy.ndarray, y: numpy.ndarray, spec: "Sample | tuple") -> tuple[float, float]:
    """Final value, and the time constant where three samples give one."""
    if isinstance(spec, Sample):
        return extrapolated(t, y, spec)
    return _window_mean(t, y, spec), math.nan


def _probe_on(timeline: dict, time: float) -> bool:
    return timeline["probe_at"] < time and not timeline.get("probe_off", math.inf) < time


def pingpong_stops(code: int, band: int = 0, timeline: dict = PINGPONG) -> list[dict]:
    """The two pauses of the pingpong transient: set INP for OUT 0.52 V below VREF from the measured gains,
    then for 0.52 V above."""
    p = timeline
    probe = probe_step(code, band)
    finals = "\n".join(_final_script(name, p[f"gain_{name}"]) for name in "ab")
    first = f"""meas tran out0_b avg v(out) from={p['offset_b'][0]:g} to={p['offset_b'][1]:g}
meas tran out0_a avg v(out) from={p['offset_a'][0]:g} to={p['offset_a'][1]:g}
{finals}
let gain_a = -(final_a - out0_a) / {probe:.6g}
let gain_b = -(final_b - out0_b) / {probe:.6g}
let gain_least = gain_a
if gain_b lt gain_a
  let gain_least = gain_b
end
let level = {GLITCH_TARGET} / gain_least - {_probe_on(p, p["positive_at"]) * probe:.6g}
print gain_a gain_b level
alter vinpo dc = $&level"""
    second = f"""let level = -{GLITCH_TARGET} / gain_least - {_probe_on(p, p["negative_at"]) * probe:.6g}
alter vinpo dc = $&level"""
    return [dict(at=f"{p['positive_at']:g}", script=first), dict(at=f"{p['negative_at']:g}", script=second)]


def probe_step(code: int, band: int = 0) -> float:
    """The input step that moves OUT about 0.25 V at the nominal gain, for the gain of the pingpong run."""
    return round(0.25 / nominal_gain(code, band), 4)


def _ramp(ramp: dict) -> dict:
    return dict(steps=[f"{step:g}" for step in ramp["steps"]], stop=f"{ramp['stop']:g}", rise=f"{ramp['rise']:g}")


def inner_nodes(text: str | None = None) -> list[str]:
    """The inner nodes of every segment string of the filter, where the resistor model's false solutions sit,
    as the bench names them under XF."""
    text = lpf.netlist() if text is None else text
    cells = dict(re.findall(r"^\.subckt (\S+)(.*?)^\.ends", text, re.M | re.S))
    if lpf.NAME not in cells:
        raise BenchError(f"the netlist has no {lpf.NAME}")
    found = []

    def walk(cell: str, path: str) -> None:
        for line in cells[cell].splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            ports = [word for word in words[1:]]
            for index, word in enumerate(ports):
                if "=" in word:
                    ports = ports[:index]
                    break
            model = ports[-1]
            if model == segments.MODEL:
                found.extend(f"{path}.{words[0].lower()}.x0.{node}" for node in ("t1", "t2"))
            elif model in cells:
                walk(model, f"{path}.{words[0].lower()}")

    walk(lpf.NAME, "xf")
    return found


def _scaled(name: str) -> dict:
    corner = corners.CORNERS[name]
    return dict(temp=corner.temp, res=corner.res, factor=segments.body_factor(corner.temp, corner.res))


def deck(bench: str, code: int = 64, netlist: Path | None = None, corner: str | None = None,
         seed: int | None = None, tscale: int = 0, scaled_corner: str = SCALED_CORNER, ramp: dict | None = None, tmax: float | None = None) -> str:
    """A bench deck as signoff runs it, or with models and netlist of its own when netlist is given."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
        raise ValueError(f"gain code {code!r} is not a whole number from 0 to 127")
    header = corners.header(corner or "tt", mismatch=seed is not None, seed=seed) if netlist else ""
    quiet = {bit: _code_pwl([(0.0, 0)], bit) for bit in range(8)}
    if bench in ("pingpong", "pingpong_long", "offset"):
        p = dict(pingpong=PINGPONG, pingpong_long=PINGPONG_LONG, offset=PINGPONG_OFFSET)[bench]
        probe = probe_step(code)
        inp = [(0.0, 0), (p["probe_at"], 0), (p["probe_at"] + EDGE, probe)]
        if "probe_off" in p:
            inp += [(p["probe_off"], probe), (p["probe_off"] + EDGE, 0)]
        about = dict(pingpong="offset and hand-over glitch at b = 0", offset="offset at b = 0",
                     pingpong_long="offset and hand-over glitch at b = 0, long form")[bench]
        settings = dict(about=about, inp_pwl=_pwl(inp), clk_pwl=_clock_pwl(p["edges"]), band_pwl=quiet,
                        stops=pingpong_stops(code, timeline=p) if p["glitch"] else [], length=p["length"],
                        tmax=p["tmax"])
    elif bench == "step":
        p = STEP
        settings = dict(about="20 mV input steps at b = 0, 255 and 128 and across the carry of g, unit B with the "
                              "band ladder and then unit A",
                        inp_pwl=_step_pwl([(time, sign * STEP_INPUT) for time, sign in p["input"]]),
                        clk_pwl=_clock_pwl(p["edges"]), band_pwl={bit: _code_pwl(p["codes"], bit) for bit in range(8)},
                        gain_pwl={bit: _gain_pwl(code, bit, p["gains"]) for bit in range(7)},
                        stops=[], length=p["length"], tmax=p["tmax"])
    elif bench == "supply":
        p = SUPPLY
        settings = dict(about=f"VDD current over both clock edges at b = {SUPPLY_CODE[1]}", inp_pwl=_pwl([(0.0, 0)]),
                        clk_pwl=_clock_pwl(p["edges"]),
                        band_pwl={bit: _code_pwl([(0.0, SUPPLY_CODE[1])], bit) for bit in range(8)},
                        stops=[], length=p["length"], tmax=p["tmax"])
    elif bench in ("powerup", "powerup_long"):
        p = POWERUP if bench == "powerup" else POWERUP_LONG
        probe = probe_step(code)
        inp = [(0.0, 0)]
        for on, off in p["probes"]:
            inp += [(on, 0), (on + EDGE, probe), (off, probe), (off + EDGE, 0)]
        settings = dict(about=f"offset after power-up from 0 V at b = 0{', long form' if p is POWERUP_LONG else ''}",
                        inp_pwl=_pwl(inp), clk_pwl=_clock_pwl(p["edges"]), band_pwl=quiet,
                        powerup=dict(release=f"{p['release']:g}", release_end=f"{p['release'] + EDGE:g}"),
                        stops=[], length=p["length"], tmax=p["tmax"])
    else:
        raise ValueError(f"no filter bench named {bench!r}")
    settings.setdefault("gain_pwl", {bit: _gain_pwl(code, bit) for bit in range(7)})
    settings["tstop"], settings["tmax"] = f"{settings.pop('length'):g}", f"{tmax or settings['tmax']:g}"
    settings.update(mark_pwl=_marks(marks(bench)), first_at=f"{FIRST_AT:g}",
                    last_at=f"{float(settings['tstop']) - LAST_BEFORE:g}")
    return saving_read_vectors(render.render("benches/lpf.sp.j2", bench=bench, gain_code=code, header=header,
                         netlist=Path(netlist).resolve() if netlist else "", vref=VREF, load=LOAD,
                         tscale=tscale, scaled=_scaled(scaled_corner), ramp=_ramp(ramp or RAMP), inner_nodes=inner_nodes(), margin=state.RAIL_MARGIN, files=FILES,
                         columns=POWERUP_COLUMNS if "powerup" in settings else COLUMNS, tstep="0.1u",
                         **{"powerup": None, **settings}))


def saving_read_vectors(text: str) -> str:
    """The deck with a .save of exactly the vectors that its control section reads. ngspice otherwise keeps
    every node of the filter at every time point, and a powerup run at tt took 91 s against 77 s with the
    save, with the same record and state files."""
    if text.count("\n.control\n") != 1:
        raise BenchError("a bench deck needs exactly one .control section")
    head, control = text.split("\n.control\n")
    vectors = sorted(set(re.findall(r"\b([vi])\(([^()\s]+)\)", control)))
    if not vectors:
        raise BenchError("the control section of the deck reads no vector")
    return f"{head}\n.save {' '.join(f'{kind}({name})' for kind, name in vectors)}\n.control\n{control}"


# FIGURES
def _window_mean(t: numpy.ndarray, y: numpy.ndarray, window: tuple[float, float]) -> float:
    start, stop = window
    if not t[0] <= start < stop <= t[-1]:
        raise BenchError(f"window {start * 1e6:g} to {stop * 1e6:g} us is outside the record")
    inside = (t > start) & (t < stop)
    grid = numpy.concatenate(([start], t[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, t, y), grid) / (stop - start))


def extrapolated(t: numpy.ndarray, y: numpy.ndarray, sample: Sample) -> tuple[float, float]:
    """Final value and time constant of a first-order response from three samples Delta apart."""
    y1, y2, y3 = (float(numpy.interp(time, t, y)) for time in sample.times())
    if y2 == y1:
        raise BenchError(f"no response between {sample.start * 1e6:g} and {(sample.start + sample.delta) * 1e6:g} us")
    ratio = (y3 - y2) / (y2 - y1)
    if not 0 < ratio < 1:
        raise BenchError(f"the samples from {sample.start * 1e6:g} us are not a settling first-order response "
                         f"(ratio {ratio:.4g})")
    return y1 + (y2 - y1) / (1 - ratio), -sample.delta / math.log(ratio)


def _columns(table: dict, names: list[str] = COLUMNS) -> tuple[numpy.ndarray, dict]:
    missing = [name for name in ["x", *names] if name not in table]
    if missing:
        raise BenchError(f"the record has no {', '.join(missing)}")
    t, _ = measure._series(table["x"], table["out"], "time", "out")
    columns = {name: numpy.asarray(table[name], dtype=float) for name in names}
    if (numpy.diff(t) < 0).any():
        raise BenchError("time falls from one sample to the next")

    # ngspice can write two points at one time at a breakpoint; the later one stands
    kept = numpy.append(numpy.diff(t) > 0, True)
    return t[kept], {name: values[kept] for name, values in columns.items()}


def check_record(t: numpy.ndarray, columns: dict, vdd: float, length: float, checks: list[float]) -> None:
    """The record reaches its length, its node voltages stay inside the rails, and node 2 of both units sits
    at INN at every check time."""
    if t[-1] < length * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1] * 1e6:.3f} us of {length * 1e6:.3f} us")
    for name, values in columns.items():
        if not numpy.isfinite(values).all():
            raise BenchError(f"{name} holds a value that is not finite")
        if name == "idd":
            continue
        worst = int(numpy.argmax(numpy.maximum(values - vdd, -values)))
        if values[worst] > vdd + state.RAIL_MARGIN or values[worst] < -state.RAIL_MARGIN:
            raise state.RailError(f"{name} reaches {values[worst]:.3f} V at {t[worst] * 1e6:.3f} us, outside 0 to "
                                  f"{vdd} V by more than {state.RAIL_MARGIN} V")
    for time in checks:
        inn = float(numpy.interp(time, t, columns["inn"]))
        for unit_name in ("a", "b"):
            node2 = float(numpy.interp(time, t, columns[f"n2_{unit_name}"]))
            if abs(node2 - inn) > NODE2_TOLERANCE:
                raise BenchError(f"node 2 of unit {unit_name.upper()} sits at {node2:.3f} V at {time * 1e6:g} us "
                                 f"with INN at {inn:.3f} V")


def glitch(t: numpy.ndarray, out: numpy.ndarray, edge: float) -> float:
    """Largest deviation of OUT within GLITCH_WINDOW after a hand-over from the line that OUT followed over
    TREND before it."""
    if not t[0] <= edge - TREND or not edge + GLITCH_WINDOW <= t[-1]:
        raise BenchError(f"the hand-over at {edge * 1e6:g} us is too near an end of the record")
    before = float(numpy.interp(edge, t, out))
    slope = (before - float(numpy.interp(edge - TREND, t, out))) / TREND
    inside = (t > edge) & (t < edge + GLITCH_WINDOW)
    times = numpy.concatenate((t[inside], [edge + GLITCH_WINDOW]))
    values = numpy.concatenate((out[inside], [numpy.interp(edge + GLITCH_WINDOW, t, out)]))
    return float(numpy.abs(values - before - slope * (times - edge)).max())


def _unit_offsets(t: numpy.ndarray, c: dict, p: dict) -> tuple[dict, dict, float]:
    """Offset and gain of each unit from its reading at INP = INN and its probe step, and the longest time
    constant of the probe responses."""
    vref = _window_mean(t, c["vref"], p["offset_b"])
    difference = c["inp"] - c["inn"]
    out0 = dict(a=_window_mean(t, c["out"], p["offset_a"]), b=_window_mean(t, c["out"], p["offset_b"]))
    zero = {name: _window_mean(t, difference, p[f"offset_{name}"]) for name in "ab"}
    gains, taus = {}, []
    for name in "ab":
        final, tau = _final(t, c["out"], p[f"gain_{name}"])
        probe = float(numpy.interp(_span(p[f"gain_{name}"])[-1], t, difference))
        gains[name] = -(final - out0[name]) / (probe - zero[name])
        taus.append(tau)
    tau = max(taus)
    if min(gains.values()) <= 0:
        raise BenchError(f"the gain is not inverting: {gains['a']:.4g} and {gains['b']:.4g} V/V")
    offsets = {name: -(out0[name] - vref) / gains[name] - zero[name] for name in "ab"}
    return offsets, gains, tau


def _offset_checks(p: dict) -> list[float]:
    return [p["offset_b"][1], p["offset_a"][1], _span(p["gain_a"])[-1], _span(p["gain_b"])[-1], p["length"]]


def offset_figures(table: dict, vdd: float, code: int, timeline: dict | None = None) -> dict:
    """Offset of the worse unit from the first two half periods of the pingpong bench."""
    p = timeline or PINGPONG_OFFSET
    t, c = _columns(table)
    check_record(t, c, vdd, p["length"], _offset_checks(p))
    offsets, gains, tau = _unit_offsets(t, c, p)
    return dict(offset_mv=abs(larger(offsets)[1]) * 1e3, offset_a_mv=offsets["a"] * 1e3, offset_b_mv=offsets["b"] * 1e3,
                gain_a=gains["a"], gain_b=gains["b"], **({} if math.isnan(tau) else dict(tau_us=tau * 1e6)))


def pingpong_figures(table: dict, vdd: float, code: int, band: int = 0, timeline: dict = PINGPONG) -> dict:
    """Offset of the worse unit, the largest glitch of four hand-overs and the smallest step across them."""
    p = timeline
    t, c = _columns(table)
    checks = _offset_checks(p) + [e - 0.5 * US for e, _, _ in p["glitch"]]
    check_record(t, c, vdd, p["length"], checks)
    offsets, gains, tau = _unit_offsets(t, c, p)
    vref = _window_mean(t, c["vref"], p["offset_b"])
    difference = c["inp"] - c["inn"]

    # HAND-OVERS
    level = GLITCH_TARGET / min(gains.values())
    glitches, steps, named = [], [], {}
    for edge, incoming, sign in p["glitch"]:
        applied = float(numpy.interp(edge, t, difference))
        if abs(applied - (-sign) * level) > 1e-3 * level:
            raise BenchError(f"INP - INN is {applied:.5f} V at {edge * 1e6:g} us, but the gains ask for "
                             f"{-sign * level:.5f} V")
        before = float(numpy.interp(edge, t, c["out"]))
        if (before - vref) * sign <= 0:
            raise BenchError(f"OUT sits at {before:.4f} V at {edge * 1e6:g} us, on the wrong side of VREF")
        glitches.append(glitch(t, c["out"], edge))
        steps.append(abs(before - vref))
        named[f"glitch_{incoming}_{'below' if sign < 0 else 'above'}_mv"] = glitches[-1] * 1e3
    return dict(offset_mv=abs(larger(offsets)[1]) * 1e3, offset_a_mv=offsets["a"] * 1e3, offset_b_mv=offsets["b"] * 1e3,
                gain_a=gains["a"], gain_b=gains["b"], glitch_mv=max(glitches) * 1e3, glitch_step_v=min(steps),
                **({} if math.isnan(tau) else dict(tau_us=tau * 1e6)), **named)


def tied_holds(t: numpy.ndarray, columns: dict, vdd: float) -> dict:
    """Both hold nodes at the rail of their bench switch at the moment it opens."""
    figures = {}
    for tie, rail in (("tie_high", vdd), ("tie_low", 0.0)):
        closed = numpy.flatnonzero(columns[tie] > 0.5)
        if not closed.size:
            continue
        opened = float(t[closed[-1]])
        for name in "ab":
            hold = float(columns[f"hold_{name}"][closed[-1]])
            if abs(hold - rail) > HOLD_TIED:
                raise BenchError(f"hold node {name.upper()} sits at {hold:.4f} V when its switch to {rail:g} V opens "
                                 f"at {opened * 1e6:.3f} us")
            figures[f"hold_tied_{name}_v"] = hold
    if not figures:
        raise BenchError("no bench switch tied the hold nodes through the supply ramp")
    if len(figures) > 2:
        raise BenchError("the hold nodes were tied to both rails")
    return figures


def powerup_figures(table: dict, vdd: float, code: int, timeline: dict = POWERUP) -> dict:
    """Offset of the worse unit 5 RC into its first live phase after power-up, with the gain from a probe step
    that follows the reading."""
    p = timeline
    t, c = _columns(table, POWERUP_COLUMNS)
    checks = [p[f"offset_{name}"][1] for name in "ab"] + [_span(p[f"gain_{name}"])[-1] for name in "ab"]
    check_record(t, c, vdd, p["length"], checks + [p["length"]])
    figures = tied_holds(t, c, vdd)
    difference = c["inp"] - c["inn"]
    offsets = {}
    for name in "ab":
        window = p[f"offset_{name}"]
        out0 = _window_mean(t, c["out"], window)
        vref = _window_mean(t, c["vref"], window)
        zero = _window_mean(t, difference, window)
        final, _ = extrapolated(t, c["out"], p[f"gain_{name}"])
        probe = float(numpy.interp(_span(p[f"gain_{name}"])[-1], t, difference))
        if probe - zero <= 0:
            raise BenchError(f"unit {name.upper()}: no probe step on INP after the offset reading")
        gain = -(final - out0) / (probe - zero)
        if gain <= 0:
            raise BenchError(f"unit {name.upper()}: the gain is not inverting ({gain:.4g} V/V)")
        offsets[name] = -(out0 - vref) / gain - zero
        figures[f"gain_{name}"] = gain
        figures[f"hold_{name}_v"] = _window_mean(t, c[f"hold_{name}"], window)
    return dict(startup_offset_mv=abs(larger(offsets)[1]) * 1e3, startup_offset_a_mv=offsets["a"] * 1e3,
                startup_offset_b_mv=offsets["b"] * 1e3, **figures)


def larger(values: dict[str, float]) -> tuple[str, float]:
    """The entry of larger magnitude, sign kept."""
    if not values:
        raise BenchError("no values to pick from")
    name = max(sorted(values), key=lambda key: abs(values[key]))
    return name, values[name]


def farther(values: dict[str, float], target: float) -> tuple[str, float]:
    """The entry farther from target."""
    if not values:
        raise BenchError("no values to pick from")
    name = max(sorted(values), key=lambda key: abs(values[key] - target))
    return name, values[name]


def step_figures(table: dict, vdd: float, timeline: dict = STEP) -> dict:
    """fc at b = 0 and 255, the gain at b = 128, the gain step at the carry of g from the level pairs at b = 0
    scaled by that gain, and fc over the band ladder, each from three samples of a first-order response. The
    row figures are the worse unit of each, and the largest fc step between ladder neighbours that both lie
    inside BAND_RANGE."""
    p = timeline
    t, c = _columns(table)
    samples = [sample for group in STEP_GROUPS for sample in p[group].values()]
    samples += [sample for _, sample in p["ladder"]]
    check_record(t, c, vdd, p["length"], [sample.times()[2] for sample in samples] + [p["length"]])
    difference = c["inp"] - c["inn"]
    applied = lambda sample: float(numpy.interp(sample.times()[2], t, difference))
    figures = {}
    for name in "ab":
        _, tau_fast = extrapolated(t, c["out"], p["fastest"][name])
        _, tau_slow = extrapolated(t, c["out"], p["slowest"][name])
        high_mid, tau_high = extrapolated(t, c["out"], p["mid_high"][name])
        low_mid, tau_low = extrapolated(t, c["out"], p["mid_low"][name])
        levels = {group: applied(p[group][name]) for group in STEP_GROUPS[2:]}
        finals = {group: extrapolated(t, c["out"], p[group][name])[0] for group in STEP_GROUPS[4:]}
        finals.update(mid_high=high_mid, mid_low=low_mid)
        pairs = {"mid": ("mid_high", "mid_low"), **{code: (f"carry_high_{code}", f"carry_low_{code}") for code in CARRY}}
        gains = {}
        for key, (high, low) in pairs.items():
            if levels[high] <= levels[low]:
                raise BenchError(f"unit {name.upper()}: INP - INN is not higher in the high step ({levels[high]:.4f} V) "
                                 f"than in the low one ({levels[low]:.4f} V), {high} against {low}")
            gains[key] = -(finals[high] - finals[low]) / (levels[high] - levels[low])
        gain = gains["mid"]
        carried = gain * gains[CARRY[1]] / gains[CARRY[0]]
        figures.update({f"fc_fastest_{name}_khz": 1e-3 / (2 * math.pi * tau_fast),
                        f"fc_slowest_{name}_khz": 1e-3 / (2 * math.pi * tau_slow),
                        f"fc_mid_{name}_khz": 1e-3 / (2 * math.pi * (tau_high + tau_low) / 2),
                        f"gain_{name}": gain, f"gain_carry_{name}": carried,
                        f"gain_step_{name}_vv": gain - carried})
    figures["bw_fastest_khz"] = min(figures["fc_fastest_a_khz"], figures["fc_fastest_b_khz"])
    figures["bw_slowest_khz"] = max(figures["fc_slowest_a_khz"], figures["fc_slowest_b_khz"])
    figures["gain_mid"] = farther(dict(a=figures["gain_a"], b=figures["gain_b"]), GAIN_TARGET)[1]
    figures["gain_step_vv"] = abs(larger(dict(a=figures["gain_step_a_vv"], b=figures["gain_step_b_vv"]))[1])
    figures.update(band_steps(t, c["out"], p["ladder"]))
    return figures


def band_steps(t: numpy.ndarray, out: numpy.ndarray, ladder: list[tuple[int, Sample]]) -> dict:
    """fc at each ladder code, and the largest step between adjacent codes inside BAND_RANGE."""
    fc = {}
    for code, sample in ladder:
        _, tau = extrapolated(t, out, sample)
        fc[code] = 1e-3 / (2 * math.pi * tau)
    figures = {f"fc_b{code}_khz": value for code, value in fc.items()}
    inside = lambda value: BAND_RANGE[0] <= value <= BAND_RANGE[1]
    steps = {code: 1e3 * (fc[code] - fc[code + 1]) for code in fc
             if code + 1 in fc and inside(fc[code]) and inside(fc[code + 1])}
    if not steps:
        raise BenchError(f"no pair of adjacent ladder codes lies inside {BAND_RANGE[0]:g} to {BAND_RANGE[1]:g} kHz "
                         f"(fc {', '.join(f'{value:.3f}' for value in fc.values())} kHz)")
    code = max(sorted(steps), key=lambda key: abs(steps[key]))
    figures.update(bw_step_hz=abs(steps[code]), bw_step_code=code)
    return figures


def supply_figures(table: dict, vdd: float, timeline: dict = SUPPLY) -> dict:
    """Mean VDD current over one CLK period, from the charge drawn after each edge and the static current in
    each half period. CLK starts high, so the first edge takes it low."""
    p = timeline
    t, c = _columns(table)
    check_record(t, c, vdd, p["length"], list(p["edges"]) + [p["length"]])
    current = -c["idd"]
    charge, static = [], []
    for edge in p["edges"]:
        end = edge + p["window"]
        charge.append(_window_mean(t, current, (edge, end)) * p["window"])
        static.append(_window_mean(t, current, (end - p["static"], end)))
    if min(static) <= 0:
        raise BenchError(f"the static VDD current is {min(static):.4g} A; the supply must deliver current")
    half = p["period"] / 2 - p["window"]
    mean = (sum(charge) + sum(static) * half) / p["period"]
    levels = ["low" if k % 2 == 0 else "high" for k in range(len(p["edges"]))]
    figures = dict(idd_ua=mean * 1e6)
    for level, current, drawn in zip(levels, static, charge):
        figures[f"idd_clk_{level}_ua"] = current * 1e6
        figures[f"charge_to_clk_{level}_pc"] = drawn * 1e12
    return figures


# POST
FIGURES = {"pingpong": pingpong_figures, "step": step_figures, "supply": supply_figures}


def post(bench: str, folder: Path, code: int) -> dict:
    """The figures of one run of a bench from what its deck wrote in folder, after the state checks."""
    folder = Path(folder)
    first = state.read_nodes(folder / FILES["first"])
    if "vdd" not in first:
        raise BenchError(f"{folder / FILES['first']}: no supply node vdd")
    vdd = first["vdd"]
    state.check_rails(first, vdd, f"{folder / FILES['first']}")
    for name in ("a", "b"):
        node2 = first.get(f"xf.xu{name}.n2")
        if node2 is None or "inn" not in first:
            raise BenchError(f"{folder / FILES['first']}: no node 2 of unit {name.upper()} or no INN")
        if abs(node2 - first["inn"]) > NODE2_TOLERANCE:
            raise BenchError(f"node 2 of unit {name.upper()} sits at {node2:.3f} V after the supply ramp with INN "
                             f"at {first['inn']:.3f} V")
    state.check_rails(state.read_nodes(folder / FILES["last"]), vdd, f"{folder / FILES['last']}")
    if bench in ("powerup", "powerup_long"):
        table = measure.read_wrdata(folder / FILES["data"], POWERUP_COLUMNS)
        return powerup_figures(table, vdd, code, timeline=POWERUP if bench == "powerup" else POWERUP_LONG)
    table = measure.read_wrdata(folder / FILES["data"], COLUMNS)
    if bench in ("pingpong", "pingpong_long"):
        return pingpong_figures(table, vdd, code, timeline=PINGPONG if bench == "pingpong" else PINGPONG_LONG)
    if bench == "offset":
        return offset_figures(table, vdd, code)
    if bench not in FIGURES:
        raise BenchError(f"no filter bench named {bench!r}")
    return FIGURES[bench](table, vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucgmc.filterbench")
    parser.add_argument("action", choices=["post"])
    parser.add_argument("bench", choices=sorted(FIGURES) + ["offset", "pingpong_long", "powerup", "powerup_long"])
    parser.add_argument("--code", type=int, default=64)
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = post(args.bench, folder, args.code)
    except (measure.MeasureError, ValueError) as error:
        print(f"filterbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
from pathlib import Path

import numpy

from aucgmc import corners, measure, ngspice, render, segments, state

VREF = 1.35
INN = 1.0
GM_STEP = 0.02  # V either side of INP = INN
RO_STEP = 0.1  # V either side of VREF on OUT
NODE2_TOLERANCE = 0.05  # V between node 2 and INN past which an operating point is not the unit's own
GM_PLAUSIBLE = (0.5, 2.0)  # gm over K / R1 outside this is a false operating point of the solver
# Supply ramp of the start run (ngspice's optran): every source rises over RAMP_RISE and the transient runs to
# RAMP_STOP. A start that ends outside the rails is run again at the next, smaller step. A 0.2 us step ended
# outside the rails on some mismatch samples and never finished on others, so the first step is 0.1 us.
RAMP_STOP, RAMP_RISE = 150e-6, 50e-6
RAMP_STEPS = (0.1e-6, 0.05e-6, 0.025e-6)
POINT_LIMIT = 2  # accepted time points of an analysis transient, as a multiple of its length over its largest step
# optran has no limit of its own on time points, so a start run is held only by this guard, far above the
# longest start (about 2 min with eight runs on eight cores); its firing fails the run.
HANG_GUARD = 1800  # s
START_FILE = "start.ic"
ATTEMPTS_FILE = "attempts.json"
# State files that each analysis writes, one for each DC solution or transient end.
STATES = {"gm": ("state_low.ic", "state_high.ic"), "raw": ("state.ic",), "hold_sweep": ("sweep.raw",),
          "ro": ("state_low.ic", "state_high.ic"), "supply": ("state.ic",), "cpar": ("state.ic",),
          "current_step": ("state.ic",), "az_settle": ("state.ic",)}
TRANSIENT = dict(tstep=5e-9, tstop=5e-6)  # largest step and length of an analysis transient
SIGNAL = dict(live=True, az=False, s1on=False, sout=True)
AUTO_ZERO = dict(live=False, az=True, s1on=True, sout=False)


def scale(corner: corners.Corner | str, temperature_scaled: bool) -> float:
    """The segment-length scale that carries the body temperature coefficient, or 1."""
    corner = corners.CORNERS[corner] if isinstance(corner, str) else corner
    return segments.body_factor(corner.temp, corner.res) if temperature_scaled else 1.0


def vdd_of(corner: corners.Corner | str) -> float:
    return (corners.CORNERS[corner] if isinstance(corner, str) else corner).vdd


def deck(analysis: str, netlist: Path, corner: str = "tt", code: int = 64, temperature_scaled: bool = False,
         seed: int | None = None, phases: dict | None = None, ramp: float | None = None, start: Path | None = None,
         **options) -> str:
    """The bench for one analysis. With ramp set to a time step it is the start run, which reaches the unit's
    state from a supply ramp and writes it out; start names such a file, whose node voltages the DC solution
    begins from."""
    if not 0 <= code <= 127:
        raise ValueError(f"gain code {code} is outside 0 to 127")
    settings = dict(step=GM_STEP, ro_step=RO_STEP, sweep_step=0.02, step_at=1e-6, edge=5e-9,
                    data="data.txt", probes=[], cpar_freq=1e5, cpar_bias=VREF - 0.5, initial={},
                    hold_source=True, release=False, inn=INN, dv=0, vhold=VREF, **TRANSIENT)
    settings.update(options)
    settings["points"] = point_limit(settings["tstop"], settings["tstep"])
    return render.render("benches/unit.sp.j2", analysis=analysis, code=code, vref=VREF, vdd=vdd_of(corner),
                         header=corners.header(corner, mismatch=seed is not None, seed=seed),
                         netlist=Path(netlist).resolve(), seg_scale=f"{scale(corner, temperature_scaled):.5f}",
                         phases=phases or SIGNAL, start=Path(start).resolve() if start else None,
                         states=STATES.get(analysis, ()),
                         ramp=dict(step=ramp, stop=RAMP_STOP, rise=RAMP_RISE, file=START_FILE) if ramp else None,
                         **settings)


class PointLimit(measure.MeasureError):
    """A transient stopped on its limit of time points."""


def point_limit(stop: float, step: float) -> int:
    return int(round(POINT_LIMIT * stop / step))


def _finished(values: dict, stop: float, step: float, where: str) -> None:
    """A transient that stopped short of its end hit its point limit."""
    if values["tend"] < stop * (1 - 1e-6):
        raise PointLimit(f"{where}: the transient stopped at {values['tend'] * 1e6:.3f} us of "
                         f"{stop * 1e6:.3f} us on its limit of {point_limit(stop, step)} time points")


def ramp_start(folder: Path, analysis: str, netlist: Path, **options) -> Path:
    """Run the bench from a supply ramp and keep the state it reached as .nodeset lines for the DC solution.

    The ramp holds every source at its level at t = 0, and a sweep of the hold node starts at its first point.
    A ramp that ends with a node outside the rails is a state of the solver, and it is run again at the next
    step of RAMP_STEPS; a ramp that ends inside the rails with node 2 away from INN is a state that the circuit
    may hold, and it fails without a retry. The attempts are kept in ATTEMPTS_FILE.
    """
    folder = Path(folder)
    if analysis == "hold_sweep":
        options = dict(options, vhold=0)
    vdd, inn = vdd_of(options.get("corner", "tt")), options.get("inn", INN)
    attempts = []
    record = folder / ATTEMPTS_FILE
    record.unlink(missing_ok=True)
    for number, step in enumerate(RAMP_STEPS):
        where = folder if number == 0 else folder / f"retry{number}"
        state_file = where / START_FILE
        state_file.unlink(missing_ok=True)
        try:
            ngspice.run(deck(analysis, netlist, ramp=step, **options), where, expect=["vn2"],
                        timeout=options.get("timeout", HANG_GUARD))
            if not state_file.is_file():
                raise measure.MeasureError(f"{where}: the start run wrote no {START_FILE}")
            nodes = state.read_nodes(state_file)
            state.check_rails(nodes, vdd, f"{where}: after the supply ramp")
        except (measure.MeasureError, ngspice.SimulationError) as error:
            attempts.append(dict(step=step, error=str(error)))
            record.write_text(json.dumps(attempts, indent=1))
            if isinstance(error, state.RailError):
                last = error
                continue
            raise
        attempts.append(dict(step=step, error=None))
        record.write_text(json.dumps(attempts, indent=1))
        break
    else:
        raise state.RailError(f"{folder}: every start failed, the last at a {RAMP_STEPS[-1] * 1e6:g} us step: {last}")
    if "xu.n2" not in nodes:
        raise measure.MeasureError(f"{state_file}: no voltage of node 2")
    if abs(nodes["xu.n2"] - inn) > NODE2_TOLERANCE:
        raise measure.MeasureError(f"{where}: node 2 sits at {nodes['xu.n2']:.3f} V after the supply ramp with INN "
                                   f"at {inn} V")
    nodeset = folder / "start.nodeset"
    nodeset.write_text("".join(f".nodeset v({name}) = {value!r}\n" for name, value in nodes.items()))
    return nodeset


def retries(folder: Path) -> int:
    """How many times the start of a run in folder was run again."""
    record = Path(folder) / "start" / ATTEMPTS_FILE
    if not record.is_file():
        raise measure.MeasureError(f"{record}: no record of the start attempts")
    return len(json.loads(record.read_text())) - 1


def check_states(folder: Path, analysis: str, vdd: float) -> None:
    """Every DC solution and transient end that the analysis wrote lies inside the rails."""
    for name in STATES[analysis]:
        path = Path(folder) / name
        nodes = state.read_raw(path) if name.endswith(".raw") else state.read_nodes(path)
        state.check_rails(nodes, vdd, f"{path}")


def run(folder: Path, analysis: str, netlist: Path, expect: list[str] = (), **options) -> dict:
    """Render and run one bench from a supply ramp, returning its printed values and, where it writes one,
    its table."""
    folder = Path(folder)
    start = ramp_start(folder / "start", analysis, netlist, **options)
    for name in STATES[analysis]:
        (folder / name).unlink(missing_ok=True)
    text = deck(analysis, netlist, start=start, **options)
    transient = analysis in ("current_step", "az_settle")
    values = ngspice.run(text, folder, expect=list(expect) + (["tend"] if transient else []),
                         timeout=options.get("timeout", HANG_GUARD))
    if transient:
        length = dict(TRANSIENT, **options)
        _finished(values, length["tstop"], length["tstep"], str(folder))
    check_states(folder, analysis, vdd_of(options.get("corner", "tt")))
    inn = options.get("inn", INN)
    for name in ("vn2", "vn2low", "vn2high"):
        if name in values and abs(values[name] - inn) > NODE2_TOLERANCE:
            raise measure.MeasureError(f"{folder}: node 2 sits at {values[name]:.3f} V with INN at {inn} V, "
                                       f"a false operating point")
    data = Path(folder) / options.get("data", "data.txt")
    if analysis in ("hold_sweep", "current_step", "az_settle"):
        name = {"hold_sweep": "iaux", "current_step": "iout", "az_settle": "vh"}[analysis]
        values["table"] = measure.read_wrdata(data, [name, "vn2"])
        if analysis != "hold_sweep" and abs(values["table"]["vn2"][-1] - inn) > NODE2_TOLERANCE:
            raise measure.MeasureError(f"{folder}: node 2 ends at {values['table']['vn2'][-1]:.3f} V with INN at "
                                       f"{inn} V, a false operating point")
    return values


# FIGURES
def gm_figures(values: dict, code: int, r1_ohms: float) -> dict:
    """gm from the two points either side of INP = INN, its hand value K / R1 and the offset current."""
    gm = measure.transconductance(-GM_STEP, values["ilow"], GM_STEP, values["ihigh"])
    hand = (72 + code) / 36 / r1_ohms
    if not GM_PLAUSIBLE[0] < gm / hand < GM_PLAUSIBLE[1]:
        raise measure.MeasureError(f"gm is {gm:.3g} S against K / R1 = {hand:.3g} S, a false operating point")
    return dict(gm=gm, gm_hand=hand, gm_ratio=gm / hand, iout=(values["ilow"] + values["ihigh"]) / 2)


def ro_figure(values: dict) -> float:
    """Output resistance of both banks, from OUT moved either side of VREF."""
    return measure.output_resistance(VREF - RO_STEP, -values["ilow"], VREF + RO_STEP, -values["ihigh"])


def hold_sweep_figures(table: dict, least: float, inn: float = INN) -> dict:
    """The aux current against a-: its zero, both full-steer ends, and the correcting sense.

    The unit must source current at a- = 0 (it charges the hold node up) and sink it at a- = VDD.
    A sweep point whose node 2 is not at INN is a false DC solution of the solver; such points are
    dropped and counted, and more than a tenth of them fails the sweep.
    """
    v, i = numpy.asarray(table["x"]), numpy.asarray(table["iaux"])
    true = numpy.abs(numpy.asarray(table["vn2"]) - inn) <= NODE2_TOLERANCE
    dropped = int((~true).sum())
    if dropped > len(v) / 10:
        raise measure.MeasureError(f"{dropped} of {len(v)} sweep points are false operating points")
    v, i = v[true], i[true]
    crossings = [k for k in range(len(v) - 1) if (i[k] > 0) != (i[k + 1] > 0)]
    if len(crossings) != 1:
        raise measure.MeasureError(f"the aux current crosses zero {len(crossings)} times over the a- sweep")
    k = crossings[0]
    centre = v[k] + (v[k + 1] - v[k]) * i[k] / (i[k] - i[k + 1])
    low, high = measure.keeps_sign(v, i, centre, least)
    if low <= 0 or high >= 0:
        raise measure.MeasureError(f"the aux current has the wrong sense: {low:.3g} A at a- = 0, {high:.3g} A at "
                                   f"a- = VDD")
    slope = measure.slope(v[k], i[k], v[k + 1], i[k + 1])
    return dict(zero_v=centre, full_low=low, full_high=high, gma=-slope, dropped=dropped)


def step_figures(table: dict, start: float, band: float, tau: bool = True) -> dict:
    """Settling time into final +- band after start, the largest excursion from the final value, and the
    first-order time constant where the response is a step."""
    t, y = table["x"], table[[name for name in table if name not in ("x", "vn2")][0]]
    figures = dict(settle=measure.settling_time(t, y, start, band), final=float(y[-1]),
                   initial=float(y[t <= start][-1]), excursion=float(abs(y[t >= start] - y[-1]).max()))
    if tau:
        figures["tau"] = measure.time_constant(t, y, start)
    return figures


def handover_figures(rise: dict, fall: dict, start: float, band: float = 0.01) -> dict:
    """A hand-over as one unit sees it: the run in which it goes live (rise) and the run in which it goes to
    auto-zero (fall), at the same input, summed.

    charge is the excess of the summed output current over its final value from start to the end of the
    shorter record, which is I (tau_fall - tau_rise) for two first-order responses. charge_rise and
    charge_fall are each run's own excess, so that two large errors that cancel are seen. Each run must have
    settled into band (a fraction of its step) over the last fifth of its record.
    """
    series = {}
    for name, table in (("rise", rise), ("fall", fall)):
        if "x" not in table or "iout" not in table:
            raise measure.MeasureError(f"the {name} record has no time or no iout column")
        t, i = measure._series(table["x"], table["iout"], "t", f"{name} iout")
        measure._rising(t)
        series[name] = measure._after(t, i, start)
    steps = {name: float(i[-1] - i[0]) for name, (t, i) in series.items()}
    if steps["rise"] == 0 or steps["fall"] == 0 or (steps["rise"] > 0) == (steps["fall"] > 0):
        raise measure.MeasureError(f"the rise and the fall must step in opposite senses, got {steps['rise']:.3g} A "
                                   f"and {steps['fall']:.3g} A")
    figures = {}
    for name, (t, i) in series.items():
        limit = band * abs(steps[name])
        late = t >= t[-1] - (t[-1] - start) / 5
        if (abs(i[late] - i[-1]) > limit).any():
            raise measure.MeasureError(f"the {name} run is not settled over the last fifth of its record")
        figures[f"settle_{name}"] = measure.settling_time(t, i, start, limit)
        figures[f"charge_{name}"] = float(numpy.trapezoid(i - i[-1], t))
    end = min(series["rise"][0][-1], series["fall"][0][-1])
    grid = numpy.union1d(series["rise"][0], series["fall"][0])
    grid = grid[grid <= end]
    total = sum(numpy.interp(grid, t, i) for t, i in series.values())
    figures.update(charge=float(numpy.trapezoid(total - total[-1], grid)), step=steps["rise"])
    return figures

from pathlib import Path

import numpy

from aucgmc import corners, measure, ngspice, render, segments, unit

VREF = 1.35
INN = 1.0
GM_STEP = 0.02  # V either side of INP = INN
RO_STEP = 0.1  # V either side of VREF on OUT
NODE2_TOLERANCE = 0.05  # V between node 2 and INN past which an operating point is not the unit's own
GM_PLAUSIBLE = (0.5, 2.0)  # gm over K / R1 outside this is a false operating point of the solver
SIGNAL = dict(live=True, az=False, s1on=False, sout=True)
AUTO_ZERO = dict(live=False, az=True, s1on=True, sout=False)


def scale(corner: corners.Corner | str, temperature_scaled: bool) -> float:
    """The segment-length scale that carries the body temperature coefficient, or 1."""
    corner = corners.CORNERS[corner] if isinstance(corner, str) else corner
    return segments.body_factor(corner.temp, corner.res) if temperature_scaled else 1.0


def deck(analysis: str, netlist: Path, corner: str = "tt", code: int = 64, temperature_scaled: bool = False,
         seed: int | None = None, phases: dict | None = None, **options) -> str:
    if not 0 <= code <= 127:
        raise ValueError(f"gain code {code} is outside 0 to 127")
    settings = dict(step=GM_STEP, ro_step=RO_STEP, sweep_step=0.02, step_at=1e-6, edge=5e-9, tstep=5e-9,
                    tstop=5e-6, data="data.txt", probes=[], cpar_freq=1e5, cpar_bias=VREF - 0.5, initial={},
                    hold_source=True, release=False, inn=INN, dv=0, vhold=VREF)
    settings.update(options)
    vdd = (corners.CORNERS[corner] if isinstance(corner, str) else corner).vdd
    return render.render("benches/unit.sp.j2", analysis=analysis, code=code, vref=VREF, vdd=vdd,
                         header=corners.header(corner, mismatch=seed is not None, seed=seed),
                         netlist=Path(netlist).resolve(), seg_scale=f"{scale(corner, temperature_scaled):.5f}",
                         phases=phases or SIGNAL, r1_segments=unit.load()["strings"]["r1"], **settings)


def run(folder: Path, analysis: str, netlist: Path, expect: list[str] = (), **options) -> dict:
    """Render and run one bench, returning its printed values and, where it writes one, its table."""
    text = deck(analysis, netlist, **options)
    values = ngspice.run(text, folder, expect=list(expect), timeout=options.get("timeout", 900))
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

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy

from aucgmc import corners, measure, ngspice, segments, state, unit, unitbench

OUT = Path("build/hold_latch")
NETLIST = Path("views/gmc_unit.spice")
CODE = 127
RISE = 50e-6  # s of the supply ramp
RELEASE = 60e-6  # s at which the bench switch lets the hold node go
HALF_PERIOD = 500e-6
TAIL = 100e-6  # s of record past the half period, so that a hold node still drifting is seen
BAND = 1e-3  # V on the hold node
TMAX = 0.5e-6
OLD_RAMP = dict(step=0.2e-6, stop=150e-6, rise=50e-6)  # the start run of a5712d5, first bench with optran
PROBE_RAMP = dict(step=0.1e-6, stop=150e-6, rise=50e-6)
LATCH_SEED, LATCH_HOLD = 201, 3.14
CORNERS = ("ss_cold_4v2", "ff_hot")
STARTS = {"vdd": None, "zero": 0.0}  # None ties the hold node to VDD itself
SEEDS = (1, 30)
CHECKS = ("hold", "uout", "xu.n2", "xu.ref", "xu.g")
DATA = "data.txt"
AMMETER = "VPROBE REF ref_probe 0"

DECK = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True).from_string("""\
* hold latch: one unit in auto-zero with its bias cell, gain code {{ code }}, {{ about }}
{{ header }}
.include {{ netlist }}

* SUPPLIES AND INPUTS
VDD vdd 0 {{ ramp(vdd) }}
VREF vref 0 {{ ramp(vref) }}
VINN inn 0 {{ ramp(inn) }}
VINP inp 0 {{ ramp(inn) }}
VOUT out 0 {{ ramp(vref) }}
{% if hold is not none %}

* HOLD START
* The hold node is tied through a bench switch to a level that rises with VDD, because a hold node set
* above a low VDD drains through S1's pfet junction into its n-well.
VSET hold_set 0 {{ ramp(hold) }}
VTIE tie 0 pwl(0 1 {{ release }} 1 {{ release + 5e-9 }} 0)
STIE hold_set hold tie 0 tie_switch
.model tie_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14
{% endif %}
{% if fixed is not none %}
VHOLD hold 0 {{ fixed }}
{% endif %}

* DUT, AUTO-ZERO PHASE
XB vdd 0 nb pb na pa vcn vb3 vcp gmc_bias seg_scale={{ seg_scale }}
XU vdd 0 inp inn vref uout out hold 0 vdd vdd 0 vdd 0 0 vdd {{ codes }} nb pa na vcn vb3 vcp gmc_unit seg_scale={{ seg_scale }}
{% if nodeset %}
.include {{ nodeset }}
{% endif %}
* The truncation error is held to trtol = 1 as in the filter benches, where 7 let inner nodes of the
* segment strings run far outside the rails at 4.2 V.
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
{% if mode == 'probe' %}
op
let iprobe = {{ aux }}
let iammeter = -i(v.xu.xaux.vprobe)
print iprobe iammeter
{% elif mode == 'op' %}
op
let vn2 = v(xu.n2)
let vh = v(hold)
print vn2 vh
wrnodev state.ic
{% else %}
save {% for node in checks %}v({{ node }}) {% endfor %}{% for device in devices %}{{ device }} {% endfor %}

{% if mode == 'optran' %}
* Every source rises from 0 V over the ramp, and optran's own transient reaches the operating point.
optran 0 0 0 {{ optran.step }} {{ optran.stop }} {{ optran.rise }}
op
let vn2 = v(xu.n2)
let vh = v(hold)
print vn2 vh
wrnodev start.ic
{% endif %}
{% if tstop %}
stop when time = {{ release }}
stop when time = {{ tstop - 1e-6 }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}{{ ' uic' if mode == 'powerup' else '' }}
wrnodev release.ic
resume
* The last state is taken just before the end, because after the end wrnodev gave a segment node
* at thousands of volts in the filter benches.
wrnodev end.ic
resume
let tend = vecmax(time)
print tend
let iaux = {{ aux }}
wrdata {{ data }} {% for node in checks %}v({{ node }}) {% endfor %}iaux
{% endif %}
{% endif %}
.endc
.end
""")


class LatchError(measure.MeasureError):
    pass


# AUX CURRENT PROBES

def aux_devices(netlist_text: str, drain: str = "REF") -> list[tuple[str, str]]:
    """The devices of gmc_aux whose drain is REF (or drain), as (instance, kind)."""
    inside, found = False, []
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "gmc_aux"]:
            if fields[2:5] != ["APLUS", "AMINUS", "REF"]:
                raise LatchError(f"gmc_aux has pins {' '.join(fields[2:])}, not APLUS AMINUS REF first")
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0].upper().startswith("XM") and len(fields) >= 6 and fields[1] == drain:
            kind = "pfet" if "pfet" in fields[5] else "nfet" if "nfet" in fields[5] else None
            if kind is None:
                raise LatchError(f"gmc_aux: {fields[0]} is neither nfet nor pfet: {fields[5]}")
            found.append((fields[0].lower(), kind))
    if not inside:
        raise LatchError("the netlist holds no gmc_aux")
    if not found:
        raise LatchError(f"gmc_aux has no device with its drain on {drain}")
    return found


def aux_expression(devices: list[tuple[str, str]]) -> tuple[list[str], str]:
    """Saved vectors and the current that the aux path drives into REF.

    ngspice gives a pfet's id as the current leaving its drain and an nfet's as the current entering it.
    """
    vectors = [f"@m.xu.xaux.{name}.msky130_fd_pr__{kind}_g5v0d10v5[id]" for name, kind in devices]
    terms = [("+ " if kind == "pfet" else "- ") + vector for vector, (_, kind) in zip(vectors, devices)]
    return vectors, "(0 " + " ".join(terms) + ")"


def with_ammeter(netlist_text: str) -> str:
    """A copy of the netlist with a 0 V source between REF and every aux device that drains into it."""
    devices = {name for name, _ in aux_devices(netlist_text)}
    lines, inside = [], False
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "gmc_aux"]:
            inside = True
            lines += [line, AMMETER]
            continue
        if inside and fields[:1] == [".ends"]:
            inside = False
        if inside and fields and fields[0].lower() in devices:
            line = " ".join([fields[0], "ref_probe"] + fields[2:])
        lines.append(line)
    return "\n".join(lines) + "\n"


# DECKS

def deck(mode: str, netlist: Path, corner: str, seed: int | None, hold: float | None = None,
         fixed: float | None = None, nodeset: Path | None = None, tstop: float = 0.0, release: float = RELEASE,
         optran: dict | None = None, tmax: float = TMAX) -> str:
    spec = corners.CORNERS[corner]
    text = Path(netlist).read_text()
    vectors, aux = aux_expression(aux_devices(text, "ref_probe" if AMMETER in text else "REF"))
    ramped = mode == "powerup"

    def ramp(level: float) -> str:
        return f"pwl(0 0 {RISE:g} {level:g})" if ramped else f"{level:g}"

    return DECK.render(
        about={"probe": f"aux current at a- = {fixed} V", "op": "operating point from a nodeset",
               "optran": "operating point from optran", "powerup": f"power-up, hold tied to {hold} V"}[mode],
        mode=mode, code=CODE, header=corners.header(corner, mismatch=seed is not None, seed=seed),
        netlist=Path(netlist).resolve(), ramp=ramp, vdd=spec.vdd, vref=unitbench.VREF, inn=unitbench.INN,
        hold=hold if ramped else None, fixed=fixed, release=release,
        seg_scale=f"{unitbench.scale(corner, corner == 'ff_hot'):.5f}",
        codes=" ".join("vdd" if (CODE >> bit) & 1 else "0" for bit in range(6, -1, -1)),
        nodeset=Path(nodeset).resolve() if nodeset else None, checks=CHECKS, devices=vectors, aux=aux,
        data=DATA, tstop=tstop, tstep=tmax / 5, tmax=tmax, optran=optran or OLD_RAMP)


# RUNS

def _checked(folder: Path, names: list[str], vdd: float) -> None:
    for name in names:
        state.check_rails(state.read_nodes(folder / name), vdd, str(folder / name))


def transient(folder: Path, text: str, corner: str, tstop: float, states: list[str]) -> dict:
    """Run a transient deck; every node at its written states and every probe over the record must lie
    inside the rails."""
    folder = Path(folder)
    for name in states + [DATA]:
        (folder / name).unlink(missing_ok=True)
    values = ngspice.run(text, folder, expect=["tend"], timeout=unitbench.HANG_GUARD)
    if values["tend"] < tstop * (1 - 1e-6):
        raise LatchError(f"{folder}: the transient stopped at {values['tend'] * 1e6:.1f} us of {tstop * 1e6:.1f} us")
    vdd = corners.CORNERS[corner].vdd
    _checked(folder, states, vdd)
    table = measure.read_wrdata(folder / DATA, [f"v({node})" for node in CHECKS] + ["iaux"])
    state.check_rails({node: table[f"v({node})"] for node in CHECKS}, vdd, f"{folder}: probed nodes")
    return {"values": values, "table": table}


def start(folder: Path, text: str, corner: str) -> tuple[dict, Path]:
    """An optran start, checked against the rails, and its state as .nodeset lines."""
    folder = Path(folder)
    (folder / "start.ic").unlink(missing_ok=True)
    values = ngspice.run(text, folder, expect=["vn2", "vh"], timeout=unitbench.HANG_GUARD)
    nodes = state.read_nodes(folder / "start.ic")
    state.check_rails(nodes, corners.CORNERS[corner].vdd, str(folder / "start.ic"))
    nodeset = folder / "start.nodeset"
    nodeset.write_text("".join(f".nodeset v({name}) = {value!r}\n" for name, value in nodes.items()))
    return values, nodeset


def powerup(folder: Path, netlist: Path, corner: str, seed: int | None, hold: float | None) -> dict:
    """Supply ramp with the hold node tied to hold (VDD when None), released at RELEASE, then a half period
    and its tail in auto-zero. A run with a node outside the rails runs once more at a fifth of the step."""
    level = corners.CORNERS[corner].vdd if hold is None else hold
    tstop = RELEASE + HALF_PERIOD + TAIL
    try:
        run = transient(folder, deck("powerup", netlist, corner, seed, hold=level, tstop=tstop), corner, tstop,
                        ["release.ic", "end.ic"])
        return dict(table=run["table"], tied=level, retry=None)
    except state.RailError as error:
        first = str(error)
    run = transient(folder / "retry", deck("powerup", netlist, corner, seed, hold=level, tstop=tstop, tmax=TMAX / 5),
                    corner, tstop, ["release.ic", "end.ic"])
    return dict(table=run["table"], tied=level, retry=first)


def summary(table: dict, release: float, reference: float) -> dict:
    """The figures of one start: hold node and node 2 at the release and at the end of the half period, the
    aux current there, and the settling decision against the reference."""
    t, hold = table["x"], table["v(hold)"]
    figures = settling(t, hold, release, reference, BAND, HALF_PERIOD)
    at = lambda name, when: float(numpy.interp(when, t, table[name]))
    end = release + HALF_PERIOD
    late = t >= release
    figures.update(hold_release=at("v(hold)", release), hold_end=at("v(hold)", end),
                   n2_end=at("v(xu.n2)", end), iaux_end=at("iaux", end), iaux_release=at("iaux", release + 1e-6),
                   n2_range=[float(table["v(xu.n2)"][late].min()), float(table["v(xu.n2)"][late].max())],
                   reference=reference)
    return figures


# SETTLING DECISION

def settling(t, hold, release, reference, band, window) -> dict:
    """Whether the hold node reaches reference +- band within window after release and stays there to the
    end of the record, and the time from release at which it last entered the band.

    The record must run past release + window. A hold node outside the band at release + window, or one
    that leaves the band again later in the record, has not settled, and its time is None.
    """
    t, hold = measure._series(t, hold, "t", "hold")
    measure._rising(t)
    release, reference, band, window = (measure._number(value, name) for value, name in
                                        ((release, "release"), (reference, "reference"), (band, "band"),
                                         (window, "window")))
    if band <= 0 or window <= 0:
        raise LatchError(f"band and window must be positive, got {band:g} V and {window:g} s")
    if not t[0] <= release < t[-1]:
        raise LatchError(f"release {release:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    if t[-1] < release + window:
        raise LatchError(f"the record ends at {t[-1]:g} s, before the half period ends at {release + window:g} s")
    t, hold = measure._after(t, hold, release)
    error = hold - reference
    outside = numpy.flatnonzero(numpy.abs(error) > band)
    end_error = float(numpy.interp(release + window, t, error))
    if len(outside) == 0:
        time = 0.0
    elif outside[-1] == len(t) - 1:
        time = math.inf
    else:
        last = outside[-1]
        edge = reference + math.copysign(band, error[last])
        time = float(t[last] + (edge - hold[last]) / (hold[last + 1] - hold[last]) * (t[last + 1] - t[last]) - release)
    settled = time <= window
    return dict(settled=bool(settled), settle_time=time if settled else None, end_error=end_error,
                final_error=float(error[-1]))


def slowest(entries: dict) -> tuple[str, float]:
    """The entry with the longest settle time, an unsettled one counting as infinite. A failed entry fails."""
    if not entries:
        raise LatchError("no entries to pick from")
    failed = [name for name, entry in entries.items() if "settled" not in entry]
    if failed:
        raise LatchError(f"{len(failed)} entries have no settling figure, the first {failed[0]}")
    unsettled = [name for name, entry in entries.items() if not entry["settled"]]
    if unsettled:
        return unsettled[0], math.inf
    return measure.worst({name: entry["settle_time"] for name, entry in entries.items()}, "max")


# PARTS

def probe(netlist: Path, folder: Path) -> list[dict]:
    """The aux current from device probes against a 0 V source in series, at both ends of a-."""
    copy = folder / "gmc_unit_ammeter.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(with_ammeter(Path(netlist).read_text()))
    rows = []
    for level in (0.5, 3.0):
        where = folder / f"hold{level:g}"
        nodeset = start(where / "start", deck("optran", copy, "ss_cold_4v2", None, fixed=level, optran=PROBE_RAMP),
                        "ss_cold_4v2")[1]
        values = ngspice.run(deck("probe", copy, "ss_cold_4v2", None, fixed=level, nodeset=nodeset), where,
                             expect=["iprobe", "iammeter"])
        rows.append(dict(hold=level, probe=values["iprobe"], ammeter=values["iammeter"]))
    return rows


def reproduce(old: Path, folder: Path) -> dict:
    """The ss_cold_4v2 seed 201 case on the unit of 9eeb6d1: the optran start and the DC solution from it as
    the unit bench of a5712d5 ran them, the same start continued as a transient, and tied starts."""
    netlist = folder / "gmc_unit_9eeb6d1.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text((Path(old) / NETLIST).read_text())
    corner, seed, result = "ss_cold_4v2", LATCH_SEED, {}
    vdd = corners.CORNERS[corner].vdd

    # OPTRAN START AND ITS DC SOLUTION
    values, nodeset = start(folder / "optran", deck("optran", netlist, corner, seed), corner)
    result["optran"] = dict(vn2=values["vn2"], vh=values["vh"])
    values = ngspice.run(deck("op", netlist, corner, seed, nodeset=nodeset), folder / "op", expect=["vn2", "vh"])
    _checked(folder / "op", ["state.ic"], vdd)
    result["op"] = dict(vn2=values["vn2"], vh=values["vh"])

    # THE SAME START CONTINUED IN AUTO-ZERO
    tstop = HALF_PERIOD + TAIL
    run = transient(folder / "continued", deck("optran", netlist, corner, seed, tstop=tstop, release=1e-6), corner,
                    tstop, ["release.ic", "end.ic"])
    result["continued"] = trace(run["table"])

    # TIED STARTS
    for name, level in (("hold3.14", LATCH_HOLD), ("vdd", None), ("zero", 0.0)):
        try:
            run = powerup(folder / name, netlist, corner, seed, level)
        except (measure.MeasureError, ngspice.SimulationError) as error:
            result[name] = {"error": f"{type(error).__name__}: {error}"}
            continue
        result[name] = dict(trace(run["table"]), tied=run["tied"], retry=run["retry"],
                            settling=summary(run["table"], RELEASE, result["op"]["vh"]))
    return result


def trace(table: dict, times=(0, 1e-6, 10e-6, 30e-6, 60e-6, 100e-6, 200e-6, 300e-6, 400e-6, 500e-6, 560e-6,
                               600e-6, 660e-6)) -> dict:
    """Hold node, node 2, unit output and aux current at a few times, for the report."""
    t = table["x"]
    rows = [dict(t=when, **{name: float(numpy.interp(when, t, table[column]))
                            for name, column in (("hold", "v(hold)"), ("n2", "v(xu.n2)"), ("uout", "v(uout)"),
                                                 ("ref", "v(xu.ref)"), ("g", "v(xu.g)"), ("iaux", "iaux"))})
            for when in times if when <= t[-1]]
    return dict(rows=rows, end=float(table["v(hold)"][-1]))


def reference(netlist: Path, corner: str, seed: int | None, folder: Path) -> float:
    """The auto-zero hold voltage of the unit bench: an optran start and the DC solution from it."""
    return unitbench.run(folder, "raw", netlist, ["vh"], corner=corner, code=CODE, seed=seed,
                         phases=unitbench.AUTO_ZERO, hold_source=False, temperature_scaled=corner == "ff_hot")["vh"]


def sample(netlist: Path, corner: str, seed: int | None, folder: Path) -> dict:
    entry = {}
    try:
        entry["reference"] = reference(netlist, corner, seed, folder / "reference")
    except (measure.MeasureError, ngspice.SimulationError) as error:
        entry["reference_error"] = f"{type(error).__name__}: {error}"
    for name, level in STARTS.items():
        try:
            run = powerup(folder / name, netlist, corner, seed, level)
        except (measure.MeasureError, ngspice.SimulationError) as error:
            entry[name] = {"error": f"{type(error).__name__}: {error}"}
            continue
        (folder / name / "trace.json").write_text(json.dumps(trace(run["table"]), indent=1))
        if "reference" in entry:
            entry[name] = dict(summary(run["table"], RELEASE, entry["reference"]), retry=run["retry"])
        else:
            entry[name] = {"error": "no reference hold voltage", "hold_end": float(numpy.interp(
                RELEASE + HALF_PERIOD, run["table"]["x"], run["table"]["v(hold)"]))}
    return entry


def hand_settle_time(a_minus, current, zero: float, gma: float, capacitance: float, start: float,
                     band: float = BAND, linear: float = 0.1) -> float:
    """Time for a hold node of capacitance to fall from start to zero + band, driven by the output current
    of a hold sweep: C dV / I down to zero + linear, then first-order at gma."""
    a_minus, current = measure._series(a_minus, current, "a-", "I_out")
    order = numpy.argsort(a_minus)
    a_minus, current = a_minus[order], current[order]
    if not zero + linear < start <= a_minus[-1]:
        raise LatchError(f"start {start:g} V must lie above {zero + linear:g} V and inside the sweep")
    grid = numpy.linspace(zero + linear, start, 400)
    drive = -numpy.interp(grid, a_minus, current)

    # The sweep's own points are checked as well, because a stall between two grid points is lost to
    # the interpolation.
    slew = (a_minus >= zero + linear) & (a_minus <= start)
    if (drive <= 0).any() or (current[slew] >= 0).any():
        raise LatchError("the sweep current does not pull the hold node down over the whole slew")
    return float(numpy.trapezoid(capacitance / drive, grid) + capacitance / gma * math.log(linear / band))


def hand(netlist: Path, folder: Path) -> dict:
    """Settling from the tied VDD start of the nominal unit at ss_cold_4v2, against a hand estimate from the
    hold sweep of the same unit and Ch at cap high."""
    corner = "ss_cold_4v2"
    table = unitbench.run(folder / "sweep", "hold_sweep", netlist, corner=corner, code=CODE,
                          timeout=unitbench.HANG_GUARD)["table"]
    sweep = unitbench.hold_sweep_figures(table, 0.0)
    hold = unit.load()["hold"]
    capacitance = segments.mim_capacitance(hold["units"], hold["side"], hold["side"], corners.CORNERS[corner].cap)
    estimate = hand_settle_time(table["x"], table["iaux"], sweep["zero_v"], sweep["gma"], capacitance,
                                corners.CORNERS[corner].vdd)
    return dict(sweep={key: float(value) for key, value in sweep.items()}, capacitance=capacitance,
                estimate=estimate, start=sample(netlist, corner, None, folder / "nominal"))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python studies/hold_latch.py")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--old", type=Path, default=None, help="worktree at 9eeb6d1, for the reproduce part")
    parser.add_argument("--seeds", type=int, nargs=2, default=SEEDS)
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 4:
        parser.error("at most 4 ngspice runs at a time")
    OUT.mkdir(parents=True, exist_ok=True)
    results = {}
    wanted = lambda part: args.only is None or part in args.only
    jobs = []

    if wanted("probe"):
        jobs.append(("probe", "ss_cold_4v2", lambda: probe(NETLIST, OUT / "probe")))
    if wanted("reproduce"):
        if args.old is None:
            parser.error("the reproduce part needs --old, a worktree at 9eeb6d1")
        jobs.append(("reproduce", "ss_cold_4v2_seed201", lambda: reproduce(args.old, OUT / "reproduce")))
    if wanted("hand"):
        jobs.append(("hand", "ss_cold_4v2_nominal", lambda: hand(NETLIST, OUT / "hand")))
    if wanted("starts"):
        for corner in CORNERS:
            for seed in range(args.seeds[0], args.seeds[1] + 1):
                key = f"{corner}_seed{seed}"
                jobs.append(("starts", key, lambda c=corner, n=seed, k=key: sample(NETLIST, c, n, OUT / "starts" / k)))

    def execute(job):
        part, key, function = job
        try:
            return part, key, function()
        except (measure.MeasureError, ngspice.SimulationError, OSError) as error:
            return part, key, {"error": f"{type(error).__name__}: {error}"}

    # Each job runs its ngspice decks one after another, so the workers bound the parallel runs.
    with ThreadPoolExecutor(args.workers) as pool:
        for part, key, value in pool.map(execute, jobs):
            # One file per part, so that parts may run from separate processes.
            path = OUT / f"{part}.json"
            if part not in results:
                results[part] = json.loads(path.read_text()) if path.exists() else {}
            results[part][key] = value
            path.write_text(json.dumps(results[part], indent=1))
            print(part, key, "failed" if isinstance(value, dict) and "error" in value else "done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

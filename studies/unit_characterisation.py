"""Characterisation of one transconductor unit with its bias cell, on the schematic.

Usage: python studies/unit_characterisation.py [--workers N] [--only PART ...]

Writes build/unit/results.json and build/unit/report.md.
"""
import argparse
import json
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from aucgmc import measure, segments, unit, unitbench
from aucgmc.corners import CORNERS

OUT = Path("build/unit")
SIGN_OFF = ("tt", "ss_cold", "ff_hot")
CODES = (0, 64, 127)
SAMPLES = 30
AZ_OFFSET_SAMPLES = 10
AZ_BAND = 1e-3  # V on the hold node
STEP_DV = 0.5  # V on INP - INN, about 0.17 uA of I_R1
HANDOVER_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_4v2")
HANDOVER_CODES = (0, 64)
STEP4 = 8e-6  # s from the clock edge to S_out of the outgoing unit opening
CROSSING_SEEDS = range(201, 231)
# Raw spread against the aux range, as simulated unless the name says scaled
MARGIN_ENTRIES = ("tt", "ss_cold", "ss_cold_tscale", "ff_hot_tscale", "ss_cold_4v2")
SWEEP_ENTRIES = ("tt", "tt_tscale", "ss_cold", "ss_cold_tscale", "ff_hot", "ff_hot_tscale", "ss_cold_4v2")
AUX_MARGIN = 1.5  # smaller aux end over the 3 sigma raw current
PROBE = "@m.xu.{path}.msky130_fd_pr__{kind}_g5v0d10v5[id]"


def entry_corner(entry: str) -> tuple[str, bool]:
    """The corner of an entry name and whether its segments are scaled."""
    return entry.removesuffix("_tscale"), entry.endswith("_tscale")


def r1_ohms(corner: str, scaled: bool) -> float:
    spec = CORNERS[corner]
    return unit.load()["strings"]["r1"] * segments.segment_ohms(spec.temp, spec.res, body_tc=scaled)


def supply_probes(params: dict) -> list[tuple[str, str]]:
    bank_outputs = ["base"] + [f"b{bit}" for bit in range(7)]
    probes = [(f"src_{group}", PROBE.format(path=f"xbp.xmcas_{group}", kind="pfet")) for group in bank_outputs]
    probes += [("src_ref", PROBE.format(path="xbp.xmcas_ref", kind="pfet")),
               ("node2", PROBE.format(path="xmsn2_cas_ref", kind="pfet")),
               ("a1_tail", PROBE.format(path="xa1.xmt0", kind="pfet"))]
    loop = params["loop"]
    for k in range(loop["i3"]["units"]):
        probes += [(f"i3_{k}", PROBE.format(path=f"xloop.xmi3p{k}", kind="pfet")),
                   (f"i3d_{k}", PROBE.format(path=f"xloop.xmi3d{k}", kind="pfet"))]
    probes += [(f"m4_{k}", PROBE.format(path=f"xloop.xm4_{k}", kind="nfet")) for k in range(loop["m4"]["count"])]
    probes += [("m4_gm", PROBE.format(path="xloop.xm4_0", kind="nfet").replace("[id]", "[gm]"))]
    for k in range(params["aux"]["sources"]["outputs"]):
        probes += [(f"aux_pa{k}", PROBE.format(path=f"xaux.xmpa{k}", kind="pfet")),
                   (f"aux_pb{k}", PROBE.format(path=f"xaux.xmpb{k}", kind="pfet"))]
    probes += [(f"aux_ps{k}", PROBE.format(path=f"xaux.xmps{k}", kind="pfet"))
               for k in range(params["aux"]["sources"]["diodes"])]
    return probes


def supply_items(values: dict, params: dict) -> dict:
    total = lambda prefix: sum(abs(v) for k, v in values.items() if k.startswith(prefix) and k != "m4_gm")
    items = {
        "source bank, K(127) Ib": total("src_") - abs(values["src_ref"]),
        "node 2 source and source-bank reference": abs(values["src_ref"]) + abs(values["node2"]),
        "A1": abs(values["a1_tail"]),
        "M3 and M4": total("i3") + total("m4_"),
        "aux quad sources": total("aux_"),
    }
    items["unit, all of VDD"] = values["iunit"]
    items["unit, not itemised"] = values["iunit"] - sum(v for k, v in items.items() if k != "unit, all of VDD")
    items["bias cell"] = values["ibias"]
    return items


def auto_zero(netlist: Path, corner: str, code: int, start: str, folder: Path) -> dict:
    """Hold-node settling in auto-zero, from an empty Ch, or from its settled value with the unit output
    at the level OUT had in signal mode when S1 closes."""
    release = start == "empty"
    if release:
        phases, initial, begin = unitbench.AUTO_ZERO, {}, 1e-6
    else:
        settled = unitbench.run(folder / "op", "raw", netlist, ["vh"], corner=corner, code=code,
                                phases=unitbench.AUTO_ZERO, hold_source=False)["vh"]
        phases = dict(live=False, az=True, s1on="rise", sout=False)
        initial, begin = {"hold": settled, "uout": unitbench.VREF - 0.52}, 1e-6
    table = unitbench.run(folder, "az_settle", netlist, corner=corner, code=code, phases=phases, initial=initial,
                          hold_source=False, release=release, tstop=400e-6, tstep=0.2e-6, step_at=1e-6)["table"]
    figures = unitbench.step_figures(table, begin, AZ_BAND, tau=start == "empty")
    if start != "empty":
        figures["settled_before"] = settled
    return figures


def offset_after_auto_zero(netlist: Path, corner: str, code: int, seed: int | None, folder: Path) -> dict:
    """Static residual offset: the hold voltage that auto-zero settles to, held in signal mode with
    OUT at VREF, and the output current left there referred to the input by the gm of the same run."""
    common = dict(corner=corner, code=code, seed=seed, temperature_scaled=corner == "ff_hot")
    raw = unitbench.run(folder / "raw", "raw", netlist, ["iout"], **common)["iout"]
    settled = unitbench.run(folder / "az", "raw", netlist, ["vh"], phases=unitbench.AUTO_ZERO, hold_source=False,
                            **common)["vh"]
    live = unitbench.run(folder / "live", "gm", netlist, ["ilow", "ihigh"], vhold=settled, **common)
    figures = unitbench.gm_figures(live, code, r1_ohms(corner, corner == "ff_hot"))
    return dict(raw_mv=raw / figures["gm"] * 1e3, hold_v=settled, offset_mv=figures["iout"] / figures["gm"] * 1e3,
                gm=figures["gm"])


def handover_inputs(corner: str) -> list[tuple[float, float]]:
    """INN at both ends of its range with INP at 0 V, and the same step upwards as far as VDD allows."""
    vdd = CORNERS[corner].vdd
    cases = []
    for inn in (unitbench.INN, round(vdd - 1.6, 2)):
        cases += [(inn, -inn), (inn, round(min(inn, vdd - inn), 2))]
    return cases


def handover(netlist: Path, corner: str, code: int, inn: float, dv: float, folder: Path) -> dict:
    """One unit going live and, in a second run, going to auto-zero at the same input, with OUT at VREF."""
    tables = {}
    for name, phases in (("rise", dict(live="rise", az="fall", s1on=False, sout=True)),
                         ("fall", dict(live="fall", az="rise", s1on=False, sout=True))):
        tables[name] = unitbench.run(folder / name, "current_step", netlist, corner=corner, code=code, inn=inn,
                                     dv=dv, phases=phases, tstop=40e-6, tstep=20e-9, step_at=1e-6)["table"]
    figures = unitbench.handover_figures(tables["rise"], tables["fall"], 1e-6)
    for name, table in tables.items():
        figures[f"node2_{name}"] = [float(table["vn2"].min()), float(table["vn2"].max())]
        try:
            figures[f"tau_{name}"] = measure.time_constant(table["x"], table["iout"], 1e-6)
        except measure.MeasureError:
            figures[f"tau_{name}"] = None
    return figures


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python studies/unit_characterisation.py")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--report", action="store_true", help="only write build/unit/report.md from results.json")
    args = parser.parse_args(argv)
    if args.report:
        (OUT / "report.md").write_text(report(json.loads((OUT / "results.json").read_text())))
        return 0
    OUT.mkdir(parents=True, exist_ok=True)
    netlist = OUT / "gmc_unit.spice"
    netlist.write_text(unit.netlist())
    params = unit.load()
    results = json.loads((OUT / "results.json").read_text()) if (OUT / "results.json").exists() else {}
    wanted = lambda part: args.only is None or part in args.only
    jobs = []

    def job(part, key, function):
        if wanted(part):
            jobs.append((part, key, function))

    # GM AND OUTPUT CURRENT
    for corner in SIGN_OFF:
        for scaled in (False, True):
            for code in CODES:
                key = f"{corner}{'_tscale' if scaled else ''}_g{code}"
                job("gm", key, lambda c=corner, s=scaled, g=code, k=key: unitbench.gm_figures(
                    unitbench.run(OUT / "gm" / k, "gm", netlist, ["ilow", "ihigh"], corner=c, code=g,
                                  temperature_scaled=s), g, r1_ohms(c, s)))

    # HAND-OVER PAIRS
    for corner in HANDOVER_CORNERS:
        for code in HANDOVER_CODES:
            for inn, dv in handover_inputs(corner):
                key = f"{corner}_g{code}_inn{inn:g}_dv{dv:+g}"
                job("handover", key, lambda c=corner, g=code, i=inn, d=dv, k=key: handover(
                    netlist, c, g, i, d, OUT / "handover" / k))

    # RAW OFFSET, AUTO-ZERO OFF
    for entry in MARGIN_ENTRIES:
        corner, scaled = entry_corner(entry)
        for seed in range(1, SAMPLES + 1):
            key = f"{entry}_seed{seed}"
            job("raw", key, lambda c=corner, s=scaled, n=seed, k=key: unitbench.run(
                OUT / "raw" / k, "raw", netlist, ["iout"], corner=c, seed=n, temperature_scaled=s))

    # OFFSET AFTER AUTO-ZERO, STATIC
    for corner in ("tt", "ss_cold", "ff_hot", "ss_cold_4v2"):
        seeds = CROSSING_SEEDS if corner == "ss_cold_4v2" else range(1, AZ_OFFSET_SAMPLES + 1)
        for code in (64, 127):
            for seed in [None] + list(seeds):
                key = f"{corner}_g{code}_{'nominal' if seed is None else f'seed{seed}'}"
                job("azoff", key, lambda c=corner, g=code, n=seed, k=key: offset_after_auto_zero(
                    netlist, c, g, n, OUT / "azoff" / k))

    # HOLD SWEEP
    for key in SWEEP_ENTRIES:
        corner, scaled = entry_corner(key)
        job("sweep", key, lambda c=corner, s=scaled, k=key: {
            name: value.tolist() for name, value in unitbench.run(
                OUT / "sweep" / k, "hold_sweep", netlist, corner=c, temperature_scaled=s,
                sweep_step=0.05)["table"].items()})

    # OUTPUT RESISTANCE AT FF_HOT
    for code in (64, 127):
        job("ro", f"ff_hot_g{code}", lambda g=code: unitbench.ro_figure(unitbench.run(
            OUT / "ro" / f"g{g}", "ro", netlist, ["ilow", "ihigh"], corner="ff_hot", code=g,
            temperature_scaled=True)))

    # SUPPLY AT G = 127
    for corner in SIGN_OFF:
        for scaled in (False, True):
            key = f"{corner}{'_tscale' if scaled else ''}"
            job("supply", key, lambda c=corner, s=scaled, k=key: unitbench.run(
                OUT / "supply" / k, "supply", netlist, ["iunit", "ibias"], corner=c, code=127,
                temperature_scaled=s, probes=supply_probes(params)))

    # CPAR OF THE UNIT OUTPUT
    for corner in SIGN_OFF:
        job("cpar", corner, lambda c=corner: unitbench.run(
            OUT / "cpar" / c, "cpar", netlist, ["cpar"], corner=c, hold_source=True,
            phases=dict(live=True, az=False, s1on=False, sout=False))["cpar"])

    # CURRENT STEP, NODE R JOINED TO NODE 2
    for corner in SIGN_OFF:
        for sign in (1, -1):
            key = f"{corner}_{'up' if sign > 0 else 'down'}"
            job("step", key, lambda c=corner, d=sign * STEP_DV, k=key: unitbench.step_figures(unitbench.run(
                OUT / "step" / k, "current_step", netlist, corner=c, dv=d, tstop=15e-6, tstep=5e-9,
                phases=dict(live="rise", az="fall", s1on=False, sout=True))["table"], 1e-6, 0.01 * STEP_DV
                / r1_ohms(c, False) * (72 + 64) / 36))

    # AUTO-ZERO SETTLING
    for corner in SIGN_OFF:
        for code in (0, 127):
            for start in ("settled", "empty"):
                key = f"{corner}_g{code}_{start}"
                job("az", key, lambda c=corner, g=code, s=start, k=key: auto_zero(netlist, c, g, s, OUT / "az" / k))

    def execute(entry):
        part, key, function = entry
        try:
            return part, key, function()
        except Exception as error:  # every failure is kept and reported, never read as a figure
            return part, key, {"error": f"{type(error).__name__}: {error}"}

    # The long transients go first, so that the short runs fill the workers around them.
    order = ("sweep", "handover", "az", "step", "raw", "azoff", "gm", "supply", "ro", "cpar")
    jobs.sort(key=lambda entry: order.index(entry[0]))
    with ThreadPoolExecutor(args.workers) as pool:
        for part, key, value in pool.map(execute, jobs):
            results.setdefault(part, {})[key] = value
            print(part, key, value if part not in ("sweep",) else "table", flush=True)
    results["starts"] = start_attempts(OUT)
    (OUT / "results.json").write_text(json.dumps(results, indent=1, default=float))
    (OUT / "report.md").write_text(report(results))
    failed = [(p, k) for p, entries in results.items() if p != "starts" for k, v in entries.items()
              if isinstance(v, dict) and "error" in v]
    for part, key in failed:
        print(f"FAILED {part} {key}: {results[part][key]['error']}", file=sys.stderr)
    return 1 if failed else 0



# START RUNS AND FAILURES
CAUSES = (("outside the rails", "outside 0 to"), ("node 2 away from INN", "node 2 sits"),
          ("node 2 away from INN", "node 2 ends"), ("hang guard", "hang guard"), ("point limit", "time points"))


def failure_cause(error: str) -> str:
    """The cause of a failed entry, from its error text."""
    for cause, text in CAUSES:
        if text in error:
            return cause
    return "other"


def start_attempts(folder: Path) -> dict:
    """Every start run under folder, and those that needed a retry, from the attempts that each one kept."""
    records = sorted(Path(folder).rglob(unitbench.ATTEMPTS_FILE))
    retried = {}
    for record in records:
        attempts = json.loads(record.read_text())
        if not isinstance(attempts, list) or not attempts:
            raise measure.MeasureError(f"{record}: no attempts")
        if len(attempts) > 1:
            retried[str(record.parent.relative_to(folder))] = [entry["error"] for entry in attempts]
    return {"runs": len(records), "retried": retried}


# AUX RANGE AGAINST THE RAW SPREAD
def solved(entry) -> bool:
    return isinstance(entry, dict) and bool(entry) and "error" not in entry


def raw_spread(results: dict, entry: str) -> float:
    """3 sigma of the raw output current of one entry over every seed.

    A seed that did not solve may be the sample that leaves the aux range, so it fails the spread.
    """
    raw = results.get("raw", {})
    missing = [seed for seed in range(1, SAMPLES + 1) if not solved(raw.get(f"{entry}_seed{seed}"))]
    if missing:
        raise measure.MeasureError(f"{entry}: raw seeds {', '.join(map(str, missing))} did not solve")
    return 3 * statistics.stdev(raw[f"{entry}_seed{seed}"]["iout"] for seed in range(1, SAMPLES + 1))


def aux_ends(results: dict, entry: str) -> dict:
    """Both full-steer ends of the aux current from the hold sweep of one entry."""
    table = results.get("sweep", {}).get(entry)
    if not solved(table):
        raise measure.MeasureError(f"{entry}: no hold sweep")
    return unitbench.hold_sweep_figures({name: numpy.array(value) for name, value in table.items()}, 0.0)


def aux_margin(spreads: dict, ends: dict, entries: tuple[str, ...] = MARGIN_ENTRIES) -> tuple[float, str]:
    """The smallest ratio of the smaller aux end, by magnitude, to the 3 sigma raw current, and its entry.

    Every entry must have a finite positive spread and two finite ends of the correcting sense.
    """
    if not entries:
        raise measure.MeasureError("no entries to check")
    ratios = {}
    for entry in entries:
        if entry not in spreads or entry not in ends:
            raise measure.MeasureError(f"{entry}: no raw spread or no aux ends")
        try:
            spread, low, high = spreads[entry], ends[entry]["full_low"], ends[entry]["full_high"]
        except (KeyError, TypeError):
            raise measure.MeasureError(f"{entry}: the aux ends need full_low and full_high") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (spread, low, high)):
            raise measure.MeasureError(f"{entry}: a spread or an end is not a finite number")
        if spread <= 0:
            raise measure.MeasureError(f"{entry}: the raw spread is {spread:.3g} A")
        if low <= 0 or high >= 0:
            raise measure.MeasureError(f"{entry}: the aux ends {low:.3g} A and {high:.3g} A have the wrong sense")
        ratios[entry] = min(abs(low), abs(high)) / spread
    where = min(ratios, key=ratios.get)
    return ratios[where], where


# REPORT
def fmt(value: float, scale: float, digits: int = 3) -> str:
    return f"{value * scale:.{digits}g}" if isinstance(value, (int, float)) else "failed"


def report(results: dict) -> str:
    lines = []
    ok = solved
    gm = results.get("gm", {})
    lines.append("## gm\n\n| Corner | R1 | gm(0) uS | gm(64) uS | gm(127) uS | gm(64) / (K / R1) | I_out at INP = INN, g = 64 (nA) |")
    lines.append("|---|---|---|---|---|---|---|")
    for corner in SIGN_OFF:
        for scaled in ("", "_tscale"):
            cells = [gm.get(f"{corner}{scaled}_g{code}", {}) for code in CODES]
            if not all(ok(cell) for cell in cells):
                lines.append(f"| {corner} | {'scaled' if scaled else 'as simulated'} | failed | | | | |")
                continue
            lines.append(f"| {corner} | {'scaled' if scaled else 'as simulated'} | " + " | ".join(
                fmt(cell["gm"], 1e6, 4) for cell in cells) + f" | {cells[1]['gm_ratio']:.4f} | {fmt(cells[1]['iout'], 1e9)} |")

    raw = results.get("raw", {})
    lines.append("\n## Raw offset, 30 samples, g = 64\n\n| Entry | failed runs | mean (mV) | sigma (mV) | largest (mV) | 3 sigma imbalance (nA) |")
    lines.append("|---|---|---|---|---|---|")
    for entry in MARGIN_ENTRIES:
        key = f"{entry}_g64"
        good = [raw[name]["iout"] for name in (f"{entry}_seed{seed}" for seed in range(1, SAMPLES + 1))
                if ok(raw.get(name))]
        if len(good) < 2:
            lines.append(f"| {entry} | {SAMPLES - len(good)} | failed | | | |")
            continue
        spread = f"{3 * statistics.stdev(good) * 1e9:.1f}"
        if key not in gm or not ok(gm[key]):
            lines.append(f"| {entry} | {SAMPLES - len(good)} | no gm run | | | {spread} |")
            continue
        offsets = [value / gm[key]["gm"] for value in good]
        lines.append(f"| {entry} | {SAMPLES - len(good)} | {statistics.mean(offsets) * 1e3:.2f} | "
                     f"{statistics.stdev(offsets) * 1e3:.2f} | {max(offsets, key=abs) * 1e3:.2f} | {spread} |")

    lines.append("\n## Aux range against the raw spread, g = 64\n\n| Entry | 3 sigma raw (nA) | "
                 "I_out at a- = 0 (nA) | I_out at a- = VDD (nA) | smaller end / 3 sigma |")
    lines.append("|---|---|---|---|---|")
    spreads, ends = {}, {}
    for entry in MARGIN_ENTRIES:
        try:
            spreads[entry] = raw_spread(results, entry)
            ends[entry] = aux_ends(results, entry)
            ratio, _ = aux_margin(spreads, ends, (entry,))
        except measure.MeasureError as error:
            lines.append(f"| {entry} | failed: {str(error)[:80]} | | | |")
            continue
        lines.append(f"| {entry} | {spreads[entry] * 1e9:.1f} | {ends[entry]['full_low'] * 1e9:.1f} | "
                     f"{ends[entry]['full_high'] * 1e9:.1f} | {ratio:.2f} |")
    try:
        ratio, where = aux_margin(spreads, ends)
        verdict = "met" if ratio >= AUX_MARGIN else "missed"
        lines.append(f"\nSmallest ratio {ratio:.2f} at {where} against {AUX_MARGIN}, {verdict}.")
    except measure.MeasureError as error:
        lines.append(f"\nThe margin check did not run: {error}")

    azoff = results.get("azoff", {})
    lines.append("\n## Offset after auto-zero, static, INN = 1.0 V\n\n| Corner | Code | nominal (mV) | samples | over 1 mV | worst sample (mV) | raw, worst sample (mV) | hold, lowest (V) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for corner in ("tt", "ss_cold", "ff_hot", "ss_cold_4v2"):
        seeds = CROSSING_SEEDS if corner == "ss_cold_4v2" else range(1, AZ_OFFSET_SAMPLES + 1)
        for code in (64, 127):
            nominal = azoff.get(f"{corner}_g{code}_nominal")
            samples = {seed: azoff.get(f"{corner}_g{code}_seed{seed}") for seed in seeds}
            hand = (72 + code) / 36 / r1_ohms(corner, corner == "ff_hot")
            plausible = lambda entry: ok(entry) and unitbench.GM_PLAUSIBLE[0] < entry["gm"] / hand < unitbench.GM_PLAUSIBLE[1]
            good = {f"seed {seed}": entry for seed, entry in samples.items() if plausible(entry)}
            if not good or not plausible(nominal):
                nominal_text = f"{nominal['offset_mv']:.3f}" if plausible(nominal) else "failed"
                lines.append(f"| {corner} | {code} | {nominal_text} | {len(good)} of {len(samples)} | | | | |")
                continue
            name, worst = measure.worst({k: v["offset_mv"] for k, v in good.items()}, "abs")
            raw_name, raw_worst = measure.worst({k: v["raw_mv"] for k, v in good.items()}, "abs")
            lowest = min(v["hold_v"] for v in good.values())
            over = sum(abs(v["offset_mv"]) > 1.0 for v in good.values())
            lines.append(f"| {corner} | {code} | {nominal['offset_mv']:.3f} | {len(good)} of {len(samples)} | {over} | "
                         f"{worst:.3f} ({name}) | {raw_worst:.1f} ({raw_name}) | {lowest:.3f} |")

    handovers = results.get("handover", {})
    lines.append("\n## Hand-over pairs, a rise and a fall of one unit at the same input, OUT at VREF\n\n"
                 "| Case | step (nA) | charge (pC) | rise, fall alone (pC) | I (tau_fall - tau_rise) (pC) | rise settles (us) | fall settles (us) | node 2 in the rise (V) | node 2 in the fall (V) |")
    lines.append("|---|---|---|---|---|---|---|---|---|")
    for key, entry in handovers.items():
        if not ok(entry):
            lines.append(f"| {key} | failed: {entry['error'][:80]} | | | | | | | |")
            continue
        hand = ("" if entry["tau_rise"] is None or entry["tau_fall"] is None
                else f"{entry['step'] * (entry['tau_fall'] - entry['tau_rise']) * 1e12:.3f}")
        lines.append(f"| {key} | {entry['step'] * 1e9:.0f} | {entry['charge'] * 1e12:.3f} | "
                     f"{entry['charge_rise'] * 1e12:.2f}, {entry['charge_fall'] * 1e12:.2f} | {hand} | "
                     f"{entry['settle_rise'] * 1e6:.2f} | {entry['settle_fall'] * 1e6:.2f} | "
                     f"{entry['node2_rise'][0]:.2f} to {entry['node2_rise'][1]:.2f} | "
                     f"{entry['node2_fall'][0]:.2f} to {entry['node2_fall'][1]:.2f} |")

    entries = {part: found for part, found in results.items() if part != "starts"}
    failed = [f"{part} {key}" for part, found in entries.items() for key, entry in found.items()
              if isinstance(entry, dict) and "error" in entry]
    total = sum(len(found) for found in entries.values())
    lines.append(f"\n## Failed runs\n\n{len(failed)} of {total} entries failed.\n")
    causes = {}
    for name in failed:
        cause = failure_cause(entries[name.split()[0]][name.split()[1]]["error"])
        causes[cause] = causes.get(cause, 0) + 1
    lines += [f"- {cause}: {count}" for cause, count in sorted(causes.items())]
    lines += [f"- {name}: {entries[name.split()[0]][name.split()[1]]['error'][:160]}" for name in failed]
    starts = results.get("starts")
    if starts:
        lines.append(f"\n## Start runs\n\n{starts['runs']} start runs, {len(starts['retried'])} of them run again "
                     "at a smaller step.\n")
        lines += [f"- {name}: {'; '.join(str(error)[:120] for error in errors)}"
                  for name, errors in starts["retried"].items()]

    lines.append("\n## Hold sweep, g = 64\n\n| Corner | R1 | zero at a- (V) | I_out at a- = 0 (nA) | I_out at a- = VDD (nA) | gma (uS) | gma / gm1 | false points dropped |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for key, table in results.get("sweep", {}).items():
        if not ok(table) and "error" in table:
            lines.append(f"| {key} | | failed: {table['error'][:60]} | | | | |")
            continue
        try:
            figures = unitbench.hold_sweep_figures({name: numpy.array(v) for name, v in table.items()}, 0.0)
        except measure.MeasureError as error:
            lines.append(f"| {key} | | {error} | | | | |")
            continue
        gm64 = gm.get(f"{key}_g64", {}).get("gm", float("nan"))
        lines.append(f"| {key.replace('_tscale', '')} | {'scaled' if 'tscale' in key else 'as simulated'} | {figures['zero_v']:.3f} | "
                     f"{fmt(figures['full_low'], 1e9)} | {fmt(figures['full_high'], 1e9)} | {fmt(figures['gma'], 1e6)} | "
                     f"{figures['gma'] / gm64:.2f} | {figures['dropped']} |")

    lines.append("\n## Current step, node r joined to node 2, INP - INN = +-0.5 V, g = 64\n\n| Run | step (nA) | tau (ns) | settles to 1 % (us) |")
    lines.append("|---|---|---|---|")
    for key, entry in results.get("step", {}).items():
        if ok(entry):
            lines.append(f"| {key} | {fmt(entry['final'] - entry['initial'], 1e9)} | {fmt(entry['tau'], 1e9)} | {fmt(entry['settle'], 1e6)} |")
        else:
            lines.append(f"| {key} | failed | | |")

    lines.append("\n## Auto-zero settling, hold node within 1 mV of its final value\n\n| Run | final (V) | before (V) | settles (us) | tau (us) | largest excursion (mV) |")
    lines.append("|---|---|---|---|---|---|")
    for key, entry in results.get("az", {}).items():
        if ok(entry):
            lines.append(f"| {key} | {entry['final']:.4f} | {entry.get('settled_before', entry['initial']):.4f} | "
                         f"{fmt(entry['settle'], 1e6)} | {fmt(entry.get('tau', float('nan')), 1e6)} | {fmt(entry['excursion'], 1e3)} |")
        else:
            lines.append(f"| {key} | failed: {entry['error'][:80]} | | | | |")

    lines.append("\n## Output resistance of both banks, ff_hot, scaled segments\n\n| Code | Ro (GOhm) |\n|---|---|")
    for key, value in results.get("ro", {}).items():
        lines.append(f"| {key} | {fmt(value, 1e-9) if not isinstance(value, dict) else 'failed'} |")

    lines.append("\n## Cpar of the unit output, S1 and S_out open\n\n| Corner | Cpar (fF) |\n|---|---|")
    for key, value in results.get("cpar", {}).items():
        lines.append(f"| {key} | {fmt(value, 1e15) if not isinstance(value, dict) else 'failed'} |")

    params = unit.load()
    supply = results.get("supply", {})
    keys = [key for key in supply if ok(supply[key])]
    if keys:
        items = {key: supply_items(supply[key], params) for key in keys}
        names = list(items[keys[0]])
        lines.append("\n## Supply at g = 127, one unit (uA)\n\n| Item | " + " | ".join(keys) + " |")
        lines.append("|---|" + "---|" * len(keys))
        for name in names:
            lines.append(f"| {name} | " + " | ".join(fmt(items[key][name], 1e6) for key in keys) + " |")
        lines.append("| two units and the bias cell | " + " | ".join(
            fmt(2 * items[key]["unit, all of VDD"] + items[key]["bias cell"], 1e6) for key in keys) + " |")
        lines.append("| M4 gm (uS) | " + " | ".join(fmt(supply[key]["m4_gm"] * params["loop"]["m4"]["count"], 1e6) for key in keys) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

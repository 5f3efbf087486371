"""Sign-off cost levers of the filter benches, each run side by side with today's form.

Usage:
    python studies/filter_levers.py run OUT [--forms today,gear] [--jobs 6] [--cases NAME,...]
    python studies/filter_levers.py compare OUT [--against today]
    python studies/filter_levers.py summary OUT [--against today]

run writes one folder per case and form under OUT, each with the deck that sign-off would run (the
corner's model header, the built filter netlist and the built bench deck with its parameters), runs
ngspice and the bench's post step there. The forms are text changes of the deck, so every form runs
the same circuit. compare reads every folder under OUT again, holds every figure of each form against
today's within the tolerances of aucgmc.levers and prints the cost of each run from its rusage lines;
summary gives one line per form.
"""
import argparse
import os
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aucgmc import corners, levers, measure, ngspice  # noqa: E402

CONFIG = ROOT / "signoff/gmc_lpf.toml"
NETLIST = ROOT / "build/spice/gmc_lpf.spice"
# The project's start-up file with the two lines that sign-off's adds.
SPICEINIT = ngspice.SPICEINIT + "set norefvalue\nset numdgt=10\n"
TODAY_OPTIONS = ".options trtol=1"
TODAY_RAMP = "optran 0 0 0 "

# FORMS
# Each form is a list of (old, new) replacements of the deck text; an old text that is missing fails the run.
FORMS = {
    "today": [],
    "gear": [(TODAY_OPTIONS, ".options method=gear")],
    "gear_trtol3": [(TODAY_OPTIONS, ".options method=gear trtol=3")],
    "trap_trtol3": [(TODAY_OPTIONS, ".options trtol=3")],
    "gear_trtol1": [(TODAY_OPTIONS, ".options method=gear trtol=1")],
    "bypass": [(TODAY_OPTIONS, ".options trtol=1 bypass=1")],
    "tight": [(TODAY_OPTIONS, ".options trtol=1 reltol=1e-4")],
    "start_stop80": [(TODAY_RAMP + "1e-06 0.00015 ", TODAY_RAMP + "1e-06 8e-05 ")],
    "start_stop60": [(TODAY_RAMP + "1e-06 0.00015 ", TODAY_RAMP + "1e-06 6e-05 ")],
    "start_step2": [(TODAY_RAMP + "1e-06 0.00015 ", TODAY_RAMP + "2e-06 0.00015 ")],
    "tmax10": [(" 0 5e-06\n", " 0 1e-05\n")],
    "tmax5": [(" 0 2e-06\n", " 0 5e-06\n")],
    "start_rise10": [(TODAY_RAMP + "1e-06 0.00015 4e-05", TODAY_RAMP + "1e-06 0.00015 1e-05")],
    "start_rise20": [(TODAY_RAMP + "1e-06 0.00015 4e-05", TODAY_RAMP + "1e-06 0.00015 2e-05")],
    "start_step2_stop60": [(TODAY_RAMP + "1e-06 0.00015 ", TODAY_RAMP + "2e-06 6e-05 ")],
}

# CASES
# name: bench, corner, parameters set as signoff sets them, mismatch seed. The hardest cases are the samples
# with the largest offsets at ss, 4.2 V, -40 C, the seeds 12, 14 and 18 there and 1 at ff_hot with scaled
# segments that failed at ngspice's default trtol (H2 of the design review), and ff_hot scaled sample 29, whose
# schematic run ended on a false solution.
CASES = {
    "pingpong_tt": ("pingpong", "tt", {}, None),
    "pingpong_ss_cold": ("pingpong", "ss_cold", {}, None),
    "pingpong_ff_hot": ("pingpong", "ff_hot", {}, None),
    "pingpong_g0_tt": ("pingpong_g0", "tt", {"inn_high": -1}, None),
    "offset_tt": ("offset", "tt", {}, None),
    "offset_ss_cold": ("offset", "ss_cold", {}, None),
    "offset_ff_hot": ("offset", "ff_hot", {}, None),
    "step_tt": ("step", "tt", {}, None),
    "step_ss_cold": ("step", "ss_cold", {}, None),
    "step_ff_hot": ("step", "ff_hot", {}, None),
    "supply_tt": ("supply", "tt", {}, None),
    "supply_ff_hot": ("supply", "ff_hot", {}, None),
    "powerup_tt": ("powerup", "tt", {}, None),
    "linearity_tt": ("linearity", "tt", {}, None),
    "pingpong_tt_s7": ("pingpong", "tt", {}, 7),
    "offset_4v2_s24": ("offset", "ss_cold", {"vdd": 4.2}, 24),
    "offset_4v2_s17": ("offset", "ss_cold", {"vdd": 4.2}, 17),
    "offset_4v2_s15": ("offset", "ss_cold", {"vdd": 4.2}, 15),
    "offset_4v2_s12": ("offset", "ss_cold", {"vdd": 4.2}, 12),
    "offset_4v2_s14": ("offset", "ss_cold", {"vdd": 4.2}, 14),
    "offset_4v2_s18": ("offset", "ss_cold", {"vdd": 4.2}, 18),
    "pingpong_hot_scaled_s29": ("pingpong", "ff_hot", {"tscale": 1}, 29),
    "pingpong_hot_scaled_s1": ("pingpong", "ff_hot", {"tscale": 1}, 1),
    "powerup_hot_s1_high": ("powerup", "ff_hot", {"hold_start": 1}, 1),
    "powerup_4v2_s1_low": ("powerup", "ss_cold", {"vdd": 4.2, "hold_start": 0}, 1),
}


def benches() -> dict[str, dict]:
    return {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}


def deck_text(case: tuple, form: str) -> str:
    bench, corner, params, seed = case
    body = (ROOT / benches()[bench]["deck"]).read_text()
    for old, new in FORMS[form]:
        if old not in body:
            raise levers.LeverError(f"form {form}: the deck of {bench} has no {old!r}")
        body = body.replace(old, new)
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    header = corners.header(corner, mismatch=seed is not None, seed=seed if seed is not None else 1)
    if not header.rstrip().endswith(f".param vdd={corners.CORNERS[corner].vdd}"):
        raise levers.LeverError(f"the model header of {corner} does not end on its supply")
    overrides = [f".param {name}={value}" for name, value in params.items()]
    end = max(k for k, line in enumerate(rest) if line.strip().lower() == ".end")
    rest = rest[:end] + overrides + rest[end:]
    return "\n".join([title, header.rstrip(), ".include cells.spice", *rest]) + "\n"


def run_one(out: Path, name: str, form: str, netlist: Path = NETLIST) -> dict:
    case = CASES[name]
    folder = out / name / form
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(case, form))
    cells = folder / "cells.spice"
    if not cells.exists():
        cells.write_text(netlist.read_text())
    # The start-up file of sign-off's runs: without ngbehavior=hsa the kit's models take about ten times as
    # long to expand and the run is not the one that sign-off makes.
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=False)
    post = shlex.split(benches()[case[0]]["post"])
    post[0] = sys.executable if post[0].endswith("python") else post[0]
    done = subprocess.run(post, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    return record(folder)


def record(folder: Path) -> dict:
    """The figures, cost and error of one run, read from its folder."""
    text = (folder / "post.log").read_text()
    result = dict(case=folder.parent.name, form=folder.name, figures={}, error=None, cost=None)
    try:
        result["figures"] = levers.read_figures(text)
    except measure.MeasureError:
        result["error"] = text.strip()[-400:] or "the post step printed nothing"
    try:
        result["cost"] = levers.read_rusage((folder / "run.log").read_text(errors="replace"), str(folder / "run.log"))
    except measure.MeasureError as error:
        result["error"] = result["error"] or str(error)
    return result


def run(out: Path, forms: list[str], names: list[str], jobs: int, netlist: Path = NETLIST) -> int:
    out.mkdir(parents=True, exist_ok=True)
    work = [(name, form) for name in names for form in forms]
    with ThreadPoolExecutor(jobs) as pool:
        for result in pool.map(lambda item: run_one(out, *item, netlist=netlist), work):
            cost = result["cost"] or {}
            print(f"{result['case']} {result['form']}: {cost.get('elapsed_s', 'no time')} s"
                  f"{'' if not result['error'] else ', ' + result['error'].splitlines()[-1]}", flush=True)
    return 0


def collect(out: Path) -> list[dict]:
    """The record of every run under OUT, read again from its folder."""
    results = [record(folder) for folder in sorted(path.parent for path in out.glob("*/*/post.log"))]
    if not results:
        raise levers.LeverError(f"{out}: no runs")
    return results


def compare(out: Path, against: str) -> int:
    results = collect(out)
    by_case = {}
    for record in results:
        by_case.setdefault(record["case"], {})[record["form"]] = record
    rows, failed = [], 0
    for name, forms in sorted(by_case.items()):
        base = forms.get(against)
        for form, record in sorted(forms.items()):
            cost = record["cost"] or {}
            verdict = ""
            if form != against:
                if base is None or base["error"] or record["error"]:
                    verdict = "no comparison: " + (record["error"] or (base or {}).get("error") or "no base run")
                    failed += 1
                else:
                    misses = levers.compare(base["figures"], record["figures"])
                    verdict = "within" if not misses else "; ".join(misses)
                    failed += bool(misses)
            rows.append({"case": name, "form": form, "s": cost.get("elapsed_s", ""),
                         "iterations": cost.get("iterations", ""), "start iterations": cost.get("start_iterations", ""),
                         "points (rejected)": f"{cost.get('accepted', '')} ({cost.get('rejected', '')})",
                         "against " + against: verdict})
    print(measure.table(rows, list(rows[0])))
    return 1 if failed else 0


def summary(out: Path, against: str) -> int:
    """One line per form: the cases it ran beside today's, its iterations against today's, and its misses."""
    by_case = {}
    for record in collect(out):
        by_case.setdefault(record["case"], {})[record["form"]] = record
    rows = []
    for form in sorted({form for forms in by_case.values() for form in forms} - {against}):
        compared, base_iterations, form_iterations, misses, failed = 0, 0.0, 0.0, [], []
        for name, forms in sorted(by_case.items()):
            if form not in forms or against not in forms:
                continue
            base, record = forms[against], forms[form]
            if record["error"]:
                failed.append(name)
                continue
            if base["error"]:
                failed.append(f"{name} (today failed, the form did not)")
                continue
            compared += 1
            base_iterations += base["cost"]["iterations"]
            form_iterations += record["cost"]["iterations"]
            moved = levers.compare(base["figures"], record["figures"])
            if moved:
                misses.append(f"{name} ({len(moved)})")
        rows.append({"form": form, "cases compared": compared,
                     "iterations against today": f"{form_iterations / base_iterations:.3f}" if base_iterations else "",
                     "cases past a tolerance": ", ".join(misses) or "none",
                     "runs that failed": ", ".join(failed) or "none"})
    if not rows:
        raise levers.LeverError(f"{out}: no form ran beside {against}")
    print(measure.table(rows, list(rows[0])))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python studies/filter_levers.py")
    parser.add_argument("action", choices=["run", "compare", "summary"])
    parser.add_argument("out", type=Path)
    parser.add_argument("--forms", default="today,gear")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--against", default="today")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the filter netlist, such as a fault's build")
    args = parser.parse_args(argv)
    if args.action == "run":
        forms, names = args.forms.split(","), args.cases.split(",")
        unknown = [form for form in forms if form not in FORMS] + [name for name in names if name not in CASES]
        if unknown:
            print(f"filter_levers: unknown forms or cases: {', '.join(unknown)}", file=sys.stderr)
            return 2
        return run(args.out, forms, names, args.jobs, args.netlist.resolve())
    if args.action == "summary":
        return summary(args.out, args.against)
    return compare(args.out, args.against)


if __name__ == "__main__":
    sys.exit(main())

import re
import sys
from pathlib import Path

from aucgmc import measure

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
COLUMNS = {
    "pingpong": ["offset_a_mv", "offset_b_mv", "offset_mv", "gain_a", "gain_b", "glitch_mv", "glitch_step_v"],
    "pingpong_g0": ["offset_mv", "gain_a", "gain_b", "glitch_mv", "glitch_step_v"],
    "offset": ["offset_a_mv", "offset_b_mv", "offset_mv"],
    "step": ["gain_a", "gain_b", "gain_mid", "fc_fastest_a_khz", "fc_fastest_b_khz", "fc_slowest_a_khz",
             "fc_slowest_b_khz", "gain_step_a_vv", "gain_step_b_vv", "gain_step_vv", "bw_step_hz", "bw_step_code"],
    "supply": ["idd_ua", "idd_clk_high_ua", "idd_clk_low_ua"],
    "powerup": ["startup_offset_a_mv", "startup_offset_b_mv", "startup_offset_mv"],
    "linearity": ["gm_a_ua_v", "gm_b_ua_v", "gm_nonlinearity_db", "worst_inp_a_v", "linear_to_a_v", "linear_to_b_v"],
}
# The worst of each sample set, as (largest or smallest, figure)
WORST = {
    "pingpong": [("largest", "offset_mv"), ("largest", "glitch_mv"), ("smallest", "glitch_step_v")],
    "offset": [("largest", "offset_mv")],
    "powerup": [("largest", "startup_offset_mv")],
}
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


def figures(folder: Path) -> tuple[dict[tuple[str, str], dict[str, float]], dict[tuple[str, str], str]]:
    """The figures of every run, by bench and run folder name, and the error of every run that gave none."""
    found, failed = {}, {}
    for run in sorted(path.parent for path in folder.glob("spec/*/*/run.log")):
        post = run / "post.log"
        text = post.read_text() if post.is_file() else ""
        values = {name: float(value) for name, value in FIGURE.findall(text)}
        key = (run.parent.name, run.name)
        if values:
            found[key] = values
        else:
            failed[key] = text.strip().splitlines()[-1] if text.strip() else "no post log"
    if not found and not failed:
        raise measure.MeasureError(f"{folder}: no runs under spec/")
    return found, failed


def corner_table(found: dict, bench: str) -> str:
    rows = [dict(run=run, **{name: f"{values[name]:.4g}" for name in COLUMNS[bench]})
            for (name, run), values in found.items() if name == bench and not SAMPLE.match(run)]
    return measure.table(rows, ["run", *COLUMNS[bench]]) if rows else ""


def sample_sets(found: dict) -> str:
    sets = {}
    for (bench, run), values in found.items():
        match = SAMPLE.match(run)
        if match and bench in WORST:
            sets.setdefault((bench, match.group(1)), []).append(values)
    rows = []
    for (bench, name), runs in sorted(sets.items()):
        pick = dict(largest=max, smallest=min)
        worst = {f"{side} {figure}": f"{pick[side](run[figure] for run in runs):.4g}" for side, figure in WORST[bench]}
        rows.append({"bench": bench, "set": name, "samples": len(runs), **worst})
    columns = ["bench", "set", "samples"] + sorted({key for row in rows for key in row} - {"bench", "set", "samples"})
    return measure.table([{column: row.get(column, "") for column in columns} for row in rows], columns) if rows else ""


def crossing(found: dict, prefix: str = "ss_cold_vdd_4.2", bench_name: str = "offset") -> str:
    rows = []
    for (bench, run), values in found.items():
        match = SAMPLE.match(run)
        if bench == bench_name and match and match.group(1) == prefix:
            rows.append({"sample": int(match.group(2)), "offset A (mV)": f"{values['offset_a_mv']:.3f}",
                         "offset B (mV)": f"{values['offset_b_mv']:.3f}"})
    rows.sort(key=lambda row: row["sample"])
    return measure.table(rows, list(rows[0])) if rows else ""


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/signoff/gmc_lpf")
    try:
        found, failed = figures(folder)
    except measure.MeasureError as error:
        print(f"filter_results: {error}", file=sys.stderr)
        return 1
    for bench in COLUMNS:
        print(f"## {bench}\n\n{corner_table(found, bench)}\n")
    print(f"## sample sets\n\n{sample_sets(found)}\n")
    print(f"## ss, 4.2 V, -40 C\n\n{crossing(found)}\n")
    rows = [dict(bench=bench, run=run, error=error[:160]) for (bench, run), error in failed.items()]
    print(f"## runs without figures: {len(rows)}\n")
    if rows:
        print(measure.table(rows, ["bench", "run", "error"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

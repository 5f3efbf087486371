"""The filter's step and supply benches at tt with every segment string drawn segment by segment and
with each string merged into one device, as the sign-off netlist has it.

Usage: python studies/filter_merged.py

Writes build/filter/merged.json and prints both sets of figures with their run times.
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucgmc import filter as lpf, filterbench, measure, ngspice

OUT = Path("build/filter/merged")
BENCHES = (("step", 64), ("supply", filterbench.SUPPLY_CODE[0]))


def run(form: str, bench: str, code: int) -> dict:
    folder = OUT / form / bench
    netlist = OUT / form / "gmc_lpf.spice"
    start = time.time()
    ngspice.run(filterbench.deck(bench, code, netlist, "tt"), folder, timeout=3600)
    figures = filterbench.post(bench, folder, code)
    return dict(form=form, bench=bench, seconds=time.time() - start, **figures)


def main() -> int:
    for form, merged in (("segments", False), ("merged", True)):
        (OUT / form).mkdir(parents=True, exist_ok=True)
        (OUT / form / "gmc_lpf.spice").write_text(lpf.netlist(merged=merged))
    jobs = [(form, bench, code) for form in ("segments", "merged") for bench, code in BENCHES]
    try:
        with ThreadPoolExecutor(len(jobs)) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
    except (measure.MeasureError, ngspice.SimulationError) as error:
        print(f"filter_merged: {error}", file=sys.stderr)
        return 1
    (OUT.parent / "merged.json").write_text(json.dumps(results, indent=1))
    for result in results:
        print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Clock generator of the filter alone: the delay of each hand-over step after both CLK edges, and its
VDD current, at the sign-off corners and with temperature-scaled segments.

Usage: python studies/filter_clock.py

Writes build/filter/clock.json and prints a table.
"""
import json
import sys
from pathlib import Path

from aucgmc import corners, filter as lpf, measure, ngspice, segments, state

OUT = Path("build/filter")
ENTRIES = ("tt", "ss_cold", "ff_hot", "ss_cold_tscale", "ff_hot_tscale")
RISE, FALL = 10e-6, 510e-6  # CLK edges, 1 kHz
LENGTH = 1.02e-3
# Each step as the signal that carries it, for the unit coming in at the rising edge (A) and at the
# falling edge (B).
STEPS = {
    1: ("s1on_a", "fall", "s1on_b", "fall"),
    2: ("sout_a", "rise", "sout_b", "rise"),
    3: ("live_a", "rise", "live_b", "rise"),
    4: ("sout_b", "fall", "sout_a", "fall"),
    5: ("s1on_b", "rise", "s1on_a", "rise"),
}


def deck(entry: str, netlist: Path) -> str:
    name = entry.removesuffix("_tscale")
    corner = corners.CORNERS[name]
    scale = segments.body_factor(corner.temp, corner.res) if entry.endswith("_tscale") else 1.0
    signals = " ".join(f"{signal}_{unit}" for unit in "ab" for signal in lpf.SIGNALS)
    measures = []
    for step, (signal_a, sense_a, signal_b, sense_b) in STEPS.items():
        measures.append(f"meas tran a{step} when v({signal_a})=half {sense_a}=1 from={RISE:g}")
        measures.append(f"meas tran b{step} when v({signal_b})=half {sense_b}=1 from={FALL:g}")
    return corners.header(corner) + f"""* clock generator alone, {entry}
.include {netlist.resolve()}
VDD vdd 0 {{vdd}}
VCLK clk 0 pwl(0 0 {RISE:g} 0 {RISE + 10e-9:g} {{vdd}} {FALL:g} {{vdd}} {FALL + 10e-9:g} 0)
XCLK clk {signals} vdd 0 gmc_clkgen seg_scale={scale:.5f}
.options trtol=1
.control
optran 0 0 0 1u 60u 40u
tran 10n {LENGTH:g} 0 0.2u
wrnodev last.ic
let half = {corner.vdd / 2}
{chr(10).join(measures)}
meas tran idd avg i(vdd) from=5u to={LENGTH:g}
meas tran istatic avg i(vdd) from={FALL - 20e-6:g} to={FALL - 10e-6:g}
.endc
.end
"""


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    netlist = OUT / "gmc_lpf.spice"
    netlist.write_text(lpf.netlist())
    results = {}
    for entry in ENTRIES:
        try:
            values = ngspice.run(deck(entry, netlist), OUT / "clock" / entry, timeout=1800)
            state.check_rails(state.read_nodes(OUT / "clock" / entry / "last.ic"), corners.CORNERS[
                entry.removesuffix("_tscale")].vdd, f"{entry}: the last state")
        except (ngspice.SimulationError, measure.MeasureError) as error:
            print(f"{entry}: {error}", file=sys.stderr)
            return 1
        results[entry] = {
            "steps_us": {step: {"a": (values[f"a{step}"] - RISE) * 1e6, "b": (values[f"b{step}"] - FALL) * 1e6}
                         for step in STEPS},
            "idd_ua": -values["idd"] * 1e6,
            "static_ua": -values["istatic"] * 1e6,
        }
    (OUT / "clock.json").write_text(json.dumps(results, indent=1))
    rows = []
    for entry, result in results.items():
        row = {"entry": entry}
        for step, delay in result["steps_us"].items():
            row[f"step {step} (us)"] = f"{delay['a']:.3f} / {delay['b']:.3f}"
        row["mean IDD (uA)"] = f"{result['idd_ua']:.3f}"
        row["static IDD (uA)"] = f"{result['static_ua']:.4f}"
        rows.append(row)
    print(measure.table(rows, list(rows[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main())

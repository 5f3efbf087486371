"""Output resistance of the NMOS bank at OUT, from two operating points 0.1 V apart.

Usage: python studies/bank_output_resistance.py NETLIST [CORNER ...]
"""
import sys
from pathlib import Path

from aucgmc import build, corners, ngspice

CODES = (64, 127)
STEP = 0.1


def measure(netlist: Path, corner: str, code: int) -> float:
    """OUT moves from the bench's 1.35 V up by STEP; the bank's current changes by STEP / Ro."""
    bench = build.bank_bench("prim_bank_n").replace(".param g=64", f".param g={code}")
    body = bench[:bench.index(".control")]
    deck = (f"* bank output resistance, g = {code}\n" + corners.header(corner) + f".include {Path(netlist).resolve()}\n"
            + body + f""".control
op
let sunk = i(vout)
alter vout = {1.35 + STEP}
op
let ro = {STEP} / (op1.sunk - i(vout))
print ro
.endc
.end
""")
    folder = Path("build/studies/bank_output_resistance") / f"{corner}_g{code}"
    return ngspice.run(deck, folder, expect=["ro"])["ro"]


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    netlist, names = Path(argv[0]), argv[1:] or ["tt", "ss_cold", "ff_hot"]
    print("| Corner | " + " | ".join(f"Ro at g = {code} (GOhm)" for code in CODES) + " |")
    print("|---|" + "---|" * len(CODES))
    for corner in names:
        print(f"| {corner} | " + " | ".join(f"{measure(netlist, corner, code) / 1e9:.3f}" for code in CODES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

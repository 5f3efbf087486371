"""Capacitance of the NMOS bank's gate line at its operating point, from a small-signal run.

Usage: python studies/bank_gate_line.py NETLIST [CORNER]

The gate line is held at the reference Vgs by a source with a 1 V AC part, every bit on, bit 0's
dump half at 3.3 V, and the
capacitance is read from the AC current at 10 kHz.
"""
import math
import sys
from pathlib import Path

from aucgmc import build, ngspice

DECK = """* bank gate line capacitance
.lib {models} {corner}
.include {netlist}
.temp 27
VG G 0 dc {vgs} ac 1
VREF REF 0 {vgs}
VOUT OUT 0 1.35
VCAS CAS 0 1.45
VDUMP DUMP 0 3.3
XDUT G REF OUT CAS CAS CAS CAS CAS CAS CAS CAS CAS CAS DUMP 0 prim_bank_n
.control
ac lin 1 10k 10k
let cgate = -imag(i(vg)) / (2 * 3.14159265358979 * 10e3)
print cgate
.endc
.end
"""


def measure(netlist: Path, corner: str = "tt") -> float:
    deck = DECK.format(models=build.kit_models(), corner=corner, netlist=Path(netlist).resolve(), vgs=0.86)
    return ngspice.run(deck, Path("build/studies/bank_gate_line") / corner, expect=["cgate"])["cgate"]


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    netlist = Path(argv[0]).resolve()
    corner = argv[1] if len(argv) == 2 else "tt"
    value = measure(netlist, corner)
    print(f"{netlist.name} at {corner}: gate line {value * 1e12:.2f} pF")
    return 0 if math.isfinite(value) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

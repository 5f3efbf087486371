"""On-resistance of the transconductor unit's transmission gates against their sizing rules.

Usage: python studies/switch_ron.py [SWITCH ...]

Each gate is closed (on at VDD, onb at 0 V) and 10 mV is forced across it while the common-mode
voltage is swept over the switch's range, in 10 mV steps. The worst Ron is compared with the rule
at ss_cold, tt and ff_hot. R1 in the rules is 54 segments, taken as the lower of its silicon value
and the value ngspice-45 gives without the body temperature coefficient, so both the silicon and
the sign-off run meet the rule.
"""
import math
import sys
from pathlib import Path

from aucgmc import corners, ngspice, segments, switches, unit
from aucgmc.corners import CORNERS

SENSE = 0.01
STEP = 0.01
R1_SEGMENTS = unit.load()["strings"]["r1"]
HOLD_FARADS = 4e-12
HOLD_TIME = 1e-6
K_MAX = (72 + 127) / 36
OFFSET_MAX = 0.1  # V, K * I_R1 * Ron of S_out
R1_SHARE = 0.002  # of R1, series switches of R1 and R1'
INN_LOW = 0.8
INN_HEADROOM = 1.6
HOLD_SPAN = (1.35 - 0.6, 1.35 + 0.6)
OUT_SPAN = (0.8, 1.9)
FOLDER = Path("build/studies/switch_ron")


SIGN_OFF = ("ss_cold", "tt", "ff_hot")

DECK = """* transmission gate on-resistance
{header}.include {netlist}
VDD vdd 0 {vdd}
VCM cm 0 {low}
VHIGH a cm {half}
VLOW cm b {half}
XDUT a b vdd 0 vdd 0 {cell}
.control
dc vcm {low} {high} {step}
let ron = {sense} / -i(vhigh)
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
print ron_max ron_min
.endc
.end
"""


def r1_ohms(corner: str) -> float:
    spec = CORNERS[corner]
    return R1_SEGMENTS * min(segments.segment_ohms(spec.temp, spec.res, body_tc=body_tc) for body_tc in (True, False))


def span(switch: str, corner: str) -> tuple[float, float]:
    if switch in ("s_r2", "s_rd", "s_r1"):
        return INN_LOW, CORNERS[corner].vdd - INN_HEADROOM
    if switch == "s1":
        return HOLD_SPAN
    if switch == "s_out":
        return OUT_SPAN
    raise ValueError(f"unknown switch {switch!r}")


def limit_ohms(switch: str, corner: str) -> float:
    if switch in ("s_r2", "s_rd", "s_r1"):
        return R1_SHARE * r1_ohms(corner)
    if switch == "s1":
        return HOLD_TIME / HOLD_FARADS
    if switch == "s_out":
        current = (CORNERS[corner].vdd - INN_LOW) / r1_ohms(corner)
        return OFFSET_MAX / (K_MAX * current)
    raise ValueError(f"unknown switch {switch!r}")


def meets(switch: str, corner: str, ron: float) -> bool:
    if not math.isfinite(ron) or ron <= 0:
        raise ValueError(f"{switch} at {corner}: Ron = {ron} is not a resistance")
    return ron < limit_ohms(switch, corner)


def measure(netlist: Path, cell: str, corner: str, low: float, high: float, folder: Path = FOLDER) -> float:
    """Worst Ron of cell over common-mode voltages from low to high."""
    if not low <= high:
        raise ValueError(f"empty range {low} to {high} V")
    spec = CORNERS[corner]
    deck = DECK.format(header=corners.header(corner), vdd=spec.vdd,
                       netlist=Path(netlist).resolve(), cell=cell, low=low, high=high, step=STEP,
                       half=SENSE / 2, sense=SENSE)
    values = ngspice.run(deck, Path(folder) / cell / corner, expect=["ron_max", "ron_min"])
    if values["ron_min"] <= 0:
        raise ngspice.SimulationError(None, f"{cell} at {corner}: Ron reads {values['ron_min']} ohm")
    return values["ron_max"]


def main(argv: list[str]) -> int:
    names = argv or list(switches.UNIT)
    unknown = [name for name in names if name not in switches.UNIT]
    if unknown:
        print(__doc__, file=sys.stderr)
        return 2

    FOLDER.mkdir(parents=True, exist_ok=True)
    failed = 0
    print(f"{'switch':8} {'size':24} {'area um2':>9} {'corner':8} {'range V':>11} {'Ron kOhm':>9} {'limit':>8}")
    for name in names:
        gate = switches.UNIT[name]
        netlist = FOLDER / f"{name}.spice"
        netlist.write_text(switches.tg_netlist(name, gate))
        size = f"{gate.fingers} x n {gate.wn}/{gate.ln} p {gate.wp}/{gate.lp}"
        for corner in SIGN_OFF:
            low, high = span(name, corner)
            ron = measure(netlist, name, corner, low, high)
            verdict = "pass" if meets(name, corner, ron) else "FAIL"
            failed += verdict == "FAIL"
            print(f"{name:8} {size:24} {gate.area_um2():9.2f} {corner:8} {low:5.2f}-{high:<5.2f} "
                  f"{ron / 1e3:9.2f} {limit_ohms(name, corner) / 1e3:8.2f} {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

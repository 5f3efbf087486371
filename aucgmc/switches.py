import tomllib
from dataclasses import dataclass
from pathlib import Path

from aucgmc import render, rules as r
from aucgmc.geometry import GeometryError, nm
from aucgmc.primitives.parameters import PARAMS as FOLDER
from aucgmc.segments import ParameterError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ["a", "b", "on", "onb", "vdd", "vss"]
PARAMS = FOLDER / "gmc_unit.toml"


@dataclass(frozen=True)
class Gate:
    wn: float
    ln: float
    wp: float
    lp: float
    fingers: int = 1

    def area_um2(self) -> float:
        return self.fingers * (self.wn * self.ln + self.wp * self.lp)

    def check(self, where: str) -> None:
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ParameterError(f"{where}: fingers = {self.fingers!r} must be a whole number of at least 1")
        for key, least in (("wn", r.G5V0D10V5_W_MIN), ("wp", r.G5V0D10V5_W_MIN),
                           ("ln", r.POLY_13_MV_GATE_LENGTH), ("lp", r.POLY_13_MV_GATE_LENGTH)):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{where}: {key} = {value!r} is not a length in um")
            try:
                size = nm(value)
            except GeometryError as error:
                raise ParameterError(f"{where}: {key}: {error}") from None
            if size < least:
                raise ParameterError(f"{where}: {key} = {value} um is below the {least / 1000:g} um of a "
                                     f"thick-oxide device")


# UNIT SWITCHES
# The sizes live with the rest of the unit in aucgmc/params/gmc_unit.toml. S_r1 is the S_r2 cell, and
# S_rd is sized equal to it, so node r sits at the same voltage above INN in both phases.
def unit_gates(path: Path = PARAMS) -> dict[str, Gate]:
    try:
        table = tomllib.loads(Path(path).read_text())["switches"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: no switch sizes ({error})") from None
    gates = {name: Gate(**table[name]) for name in ("s_r2", "s_rd", "s1", "s_out")}
    gates["s_r1"] = gates["s_r2"]
    return gates


UNIT = unit_gates()


def tg_netlist(name: str, gate: Gate) -> str:
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"transmission gate: name {name!r} is not a cell name")
    gate.check(name)
    return render.render("unit/tg.sp.j2", name=name, wn=gate.wn, ln=gate.ln, wp=gate.wp, lp=gate.lp,
                         fingers=gate.fingers, nfet=NFET, pfet=PFET)

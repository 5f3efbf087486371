import os
from dataclasses import dataclass
from pathlib import Path

RESCAP = {"nom": "typical", "high": "high", "low": "low"}
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


# The filter's three sign-off corners, and the crossings that they leave out.
CORNERS = {
    "tt": Corner("tt", "tt", 3.3, 27),
    "ss_cold": Corner("ss_cold", "ss", 2.7, -40, "high", "high"),
    "ff_hot": Corner("ff_hot", "ff", 4.2, 125, "low", "low"),
    "ss_cold_3v3": Corner("ss_cold_3v3", "ss", 3.3, -40),
    "ss_cold_4v2": Corner("ss_cold_4v2", "ss", 4.2, -40, "high", "high"),
    "ff_hot_2v7": Corner("ff_hot_2v7", "ff", 2.7, 125, "low", "low"),
    "ss_cold_rc_low": Corner("ss_cold_rc_low", "ss", 2.7, -40, "low", "low"),
    "ff_hot_rc_high": Corner("ff_hot_rc_high", "ff", 4.2, 125, "high", "high"),
}


def combined() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech/combined")
    if not (root / "continuous").is_dir():
        raise CornerError(f"the kit's combined models are missing: {root}")
    return root


def header(corner: Corner | str, mismatch: bool = False, seed: int | None = None) -> str:
    """Model section of a deck at one corner, in the same form as the sign-off runs write it."""
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise CornerError(f"no corner named {corner!r}; known: {', '.join(CORNERS)}")
        corner = CORNERS[corner]
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CornerError(f"{corner.name}: no process {corner.process!r}")
    for what in (corner.res, corner.cap):
        if what not in RESCAP:
            raise CornerError(f"{corner.name}: res and cap are nom, high or low, not {what!r}")
    if mismatch and seed is None:
        raise CornerError("a mismatch run needs a seed")
    root = combined()
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{corner.process}.spice",
        f".include {root}/continuous/parameters_res_{corner.res}.spice",
        f".include {root}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    lines += [f".include {root}/continuous/models_{part}.spice" for part in MODEL_FILES]
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    lines += [
        f".include {root}/corners/{corner.process}.spice",
        f".include {root}/corners/{corner.process}/specialized_cells.spice",
        f".include {root}/rescap/{rescap}.spice",
        f".include {root}/rescap/{rescap}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"

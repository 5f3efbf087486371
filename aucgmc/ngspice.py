import math
import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# LOG LINES THAT FAIL A RUN
ERROR_STARTS = ("Error", "ERROR", "error:", "Fatal")
ERROR_PARTS = (
    "simulation(s) aborted",
    "Timestep too small",
    "no such command",
    "Unable to open",
    "could not find a valid modelname",
    "Too few parameters",
    "Too many parameters",
    "Undefined parameter",
    "is not a valid",  # ngspice drops a malformed instance line with only a warning
)
FAILED_MEASURE = re.compile(r"\bmeas(ure)?\b.*\bfailed!", re.IGNORECASE)

# PRINTED VALUES
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NUMBER_LIKE = re.compile(r"[-+]?(\d|\.\d|nan|inf)", re.IGNORECASE)


class SimulationError(Exception):
    def __init__(self, log: Path | None, line: str):
        super().__init__(f"{log}: {line}" if log else line)
        self.log = log
        self.line = line


def run(
    deck: str | Path,
    folder: Path,
    expect: list[str] = (),
    timeout: float = 600,
) -> dict[str, float]:
    """Run a deck in ngspice batch mode and return every value it printed as name = number.

    A str is the text of the deck and a Path is a deck file. Either is written to
    folder/deck.sp, so relative includes are resolved from folder.
    """
    text = deck.read_text() if isinstance(deck, Path) else deck
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"

    # RUN FOLDER
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    executable = shutil.which("ngspice")
    if executable is None:
        log.write_text("ngspice not found on PATH\n")
        raise SimulationError(log, "ngspice not found on PATH")

    # BATCH RUN
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [executable, "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        output = (expired.output or b"").decode(errors="replace")
        log.write_text(output + f"\nngspice stopped by the hang guard after {timeout} s\n")
        raise SimulationError(log, f"no result within {timeout} s, the hang guard") from None

    output = result.stdout.decode(errors="replace")
    log.write_text(output)
    lines = output.splitlines()

    # ERRORS
    for line in lines:
        stripped = line.strip()
        if (
            stripped.startswith(ERROR_STARTS)
            or any(part in stripped for part in ERROR_PARTS)
            or FAILED_MEASURE.search(stripped)
        ):
            raise SimulationError(log, stripped)

    if result.returncode != 0:
        raise SimulationError(log, f"ngspice exited with code {result.returncode}")

    # VALUES
    values = {}
    for line in lines:
        match = ASSIGNMENT.match(line)
        if match is None:
            continue
        name, token = match.groups()
        if not NUMBER_LIKE.match(token):
            continue
        value = float(token) if NUMBER.fullmatch(token) else math.nan
        if not math.isfinite(value):
            raise SimulationError(log, f"{name} is not a finite number: {line.strip()}")
        values[name] = value

    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(log, f"no value printed for {', '.join(missing)}")

    return values

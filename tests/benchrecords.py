import shutil
from pathlib import Path

import numpy

from aucgmc import filterbench

US = 1e-6
GRID = 0.1 * US
HALF = GRID / 2
VDD = 3.3
INN = 1.0
VREF = filterbench.VREF
CODE = 64


def run_folder(tmp_path: Path, cases: Path, columns: list[str], first: str | None, last: str | None,
               data: str | dict | None) -> Path:
    """A run folder as a bench deck leaves it: state files copied from cases, the record from a case or a
    table."""
    folder = tmp_path / "run"
    folder.mkdir()
    for key, name in (("first", first), ("last", last)):
        if name is not None:
            shutil.copy(cases / name, folder / filterbench.FILES[key])
    if isinstance(data, str):
        shutil.copy(cases / data, folder / filterbench.FILES["data"])
    elif data is not None:
        rows = numpy.column_stack([data["x"]] + [data[name] for name in columns])
        numpy.savetxt(folder / filterbench.FILES["data"], rows, fmt="%.12e", header=" ".join(["time", *columns]),
                      comments="")
    return folder

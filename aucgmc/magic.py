import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from aucgmc.geometry import Rect, on_grid

INTERNAL = 5  # nm per Magic internal unit with sky130A's magicrc and 'snap internal'
DONE = "AUCGMC SCRIPT DONE"


class MagicError(RuntimeError):
    pass


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the kit's magicrc can't be found")
    path = Path(root, os.environ.get("PDK", "sky130A"), "libs.tech/magic", f"{os.environ.get('PDK', 'sky130A')}.magicrc")
    if not path.is_file():
        raise MagicError(f"the kit's magicrc is missing: {path}")
    return path


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True


@dataclass
class Layout:
    name: str
    paints: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer: str, rect: Rect):
        self.paints.append((layer, rect))
        return rect

    def label(self, text: str, layer: str, rect: Rect, port: bool = True):
        self.labels.append(Label(text, layer, rect, port))

    def place(self, other: "Layout", dx: int = 0, dy: int = 0) -> None:
        """Copy every paint and label of other into this layout, moved by dx and dy."""
        move = lambda rect: Rect(rect.x1 + dx, rect.y1 + dy, rect.x2 + dx, rect.y2 + dy)
        for layer, rect in other.paints:
            self.paint(layer, move(rect))
        for label in other.labels:
            self.label(label.text, label.layer, move(label.rect), label.port)

    def bbox(self) -> Rect:
        rects = [rect for _, rect in self.paints]
        if not rects:
            raise MagicError(f"{self.name} has nothing drawn")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def tcl(self, mag_dir: Path, gds_path: Path | None = None) -> str:
        lines = ["drc off", "snap internal", f"load {self.name} -silent", "select top cell", "erase *"]

        # PAINT
        for layer, rect in self.paints:
            lines.append(f"box values {_box(rect)}")
            lines.append(f"paint {layer}")

        # PORTS
        index = 0
        for label in self.labels:
            lines.append(f"box values {_box(label.rect)}")
            lines.append(f"label {label.text} c {label.layer}")
            if label.port:
                index += 1
                lines.append(f"port make {index}")

        # SAVE
        lines.append(f"cd {Path(mag_dir).resolve()}")
        lines.append(f"save {self.name}")
        if gds_path is not None:
            lines.append("gds compress 0")
            lines.append(f"gds write {gds_path}")
        lines.append(f'puts "{DONE}"')
        lines.append("quit -noprompt")
        return "\n".join(lines) + "\n"


def _box(rect: Rect) -> str:
    values = []
    for value in (rect.x1, rect.y1, rect.x2, rect.y2):
        on_grid(value)
        values.append(f"{value // INTERNAL}")
    return " ".join(values)


# Lines that Magic prints when a command in a batch script went wrong. Magic keeps going after
# most of them, so the log is the only place they show.
_ERROR = re.compile(r"(?i)^(error|.*\berror\b.*:|unknown |unrecognized |exactly one |.*invalid |.*cannot |.*can't |"
                    r".*couldn't |.*not found|.*no such |.*bad |.*usage:)")
_BENIGN = re.compile(r"(?i)^(Loading \"|Error message output|.*scalefactor|.*treated as non-electrical)")


def run(script: str, folder: Path, outputs: list[Path], timeout: float = 600) -> str:
    """Run a Tcl script in batch Magic; fail on an error line, a missing output or a non-zero exit."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "script.tcl"
    path.write_text(script)
    log = folder / "magic.log"
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(path)],
                              cwd=folder, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic ran past {timeout} s on {path}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if _ERROR.match(line.strip()) and not _BENIGN.match(line.strip())]
    if bad:
        raise MagicError(f"magic printed an error running {path}: {bad[0]} (log {log})")
    if done.returncode != 0:
        raise MagicError(f"magic exited with {done.returncode} on {path} (log {log})")
    if DONE not in text:
        raise MagicError(f"magic stopped before the end of {path} (log {log})")
    missing = [str(output) for output in outputs if not Path(output).is_file()]
    if missing:
        raise MagicError(f"magic left no {', '.join(missing)} (log {log})")
    return text

"""The filter schematic loaded as an extraction would load it, for the cost projection of doc/filter.md.

Usage: python studies/filter_extraction_cost.py [OUT.spice] [--diffusion 0.5] [--wire 10f]

Every g5v0d10v5 transistor gets drain and source junctions of its width times a diffusion length
(ad, as, pd, ps), and every inner net of every subcircuit gets a wiring capacitor to ground. The
segment strings stay merged, as the merged extraction of the plan keeps them. The netlist is then run
by studies/filter_levers.py with --netlist, side by side with the plain schematic.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/spice/gmc_lpf.spice"
DEVICE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
SIZE = re.compile(r"\b([wl])=([0-9.]+)\b", re.I)


class LoadError(ValueError):
    pass


def _ports(words: list[str]) -> list[str]:
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return nodes


def loaded(text: str, diffusion: float, wire: str) -> tuple[str, int, int]:
    """The netlist with junctions on every transistor and a wiring capacitor on every inner net, and the
    counts of both."""
    out, cell, ports, inner, devices, capacitors = [], None, set(), set(), 0, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell, ports, inner = words[1], {word.lower() for word in words[2:] if "=" not in word}, set()
        elif head == ".ends":
            if cell is None:
                raise LoadError(f"an .ends without its .subckt: {line!r}")
            for node in sorted(inner - ports - {"0"}):
                out.append(f"CWIRE_{node} {node} 0 {wire}")
                capacitors += 1
            cell = None
        elif cell is not None and head.startswith("x"):
            nodes = _ports(words)
            if len(nodes) < 2:
                raise LoadError(f"{cell}: an instance without nodes: {line!r}")
            inner.update(node.lower() for node in nodes[:-1])
            if DEVICE.match(nodes[-1]):
                sizes = {key.lower(): float(value) for key, value in SIZE.findall(line)}
                if "w" not in sizes:
                    raise LoadError(f"{cell}: a transistor without its width: {line!r}")
                area, perimeter = sizes["w"] * diffusion, 2 * (sizes["w"] + diffusion)
                line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
                devices += 1
        out.append(line)
    if cell is not None:
        raise LoadError(f"{cell}: no .ends")
    if not devices:
        raise LoadError("the netlist holds no g5v0d10v5 transistor")
    return "\n".join(out) + "\n", devices, capacitors


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python studies/filter_extraction_cost.py")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "build/extraction_cost/gmc_lpf.spice")
    parser.add_argument("--diffusion", type=float, default=0.5, help="um of diffusion beside each gate")
    parser.add_argument("--wire", default="10f", help="wiring capacitance of each inner net")
    args = parser.parse_args(argv)
    try:
        text, devices, capacitors = loaded(NETLIST.read_text(), args.diffusion, args.wire)
    except (OSError, LoadError) as error:
        print(f"filter_extraction_cost: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {devices} transistors with junctions, {capacitors} wiring capacitors of {args.wire}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Total capacitance on named nodes of an extracted netlist, from its C cards.

Usage: python studies/node_capacitance.py NETLIST NODE [NODE ...]
"""
import re
import sys
from pathlib import Path

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(f|p|n|u|a)?(?:F)?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def capacitances(text: str, nodes: list[str]) -> dict[str, float]:
    """Farads on each node, a capacitor between two of them counting for both."""
    total = {node: 0.0 for node in nodes}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        match = VALUE.match(words[3])
        if not match:
            raise NetlistError(f"line {number}: can't read the value {words[3]!r}")
        farads = float(match[1]) * SUFFIX[(match[2] or "").lower()]
        for node in words[1:3]:
            seen.add(node)
            if node in total:
                total[node] += farads
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise NetlistError(f"no capacitor touches {', '.join(missing)}")
    return total


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = capacitances(Path(argv[0]).read_text(), argv[1:])
    except (OSError, NetlistError) as error:
        print(f"node_capacitance: {error}", file=sys.stderr)
        return 1
    for node, farads in found.items():
        print(f"{node} = {farads * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

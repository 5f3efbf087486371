"""Monte Carlo of the NMOS bank's K(64) and of its two lowest steps on the schematic, for a choice of
cell size. Every other size comes from aucgmc/params/prim_bank_n.toml.

Usage: python studies/bank_sizing.py FINGER_WIDTH_UM LENGTH_UM STACK [SAMPLES]
"""
import dataclasses
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucgmc import build, ngspice
from aucgmc.primitives import bank


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    width, length, stack = float(argv[0]), float(argv[1]), int(argv[2])
    samples = int(argv[3]) if len(argv) == 4 else 30
    committed = bank.BankParams.load(build.PARAMS / "prim_bank_n.toml")
    params = dataclasses.replace(committed, finger_width_um=width, length_um=length, stack=stack)
    params.widths()
    folder = Path("build/studies/bank_sizing") / f"w{width}_l{length}_s{stack}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "prim_bank_n.spice"
    netlist.write_text(bank.netlist(params))

    # One run folder and one thread per sample, seeds 1 to N, three runs at a time.
    def sample(seed: int) -> dict:
        deck = build.bank_bench("prim_bank_n", netlist, corner="tt_mm")
        deck = deck.replace(".temp 27", f".temp 27\n.option seed={seed}")
        return ngspice.run(deck, folder / f"seed{seed}", expect=["k64", "dk1", "dk2"])

    with ThreadPoolExecutor(3) as pool:
        runs = list(pool.map(sample, range(1, samples + 1)))
    values = [run["k64"] for run in runs]
    mean = statistics.mean(values)
    steps = {name: [run[name] * 36 for run in runs] for name in ("dk1", "dk2")}
    gate_area = sum(device["w"] * device["l"] for device in bank.devices(params) if device["gate"] == "G")
    print(f"finger {width} x {length} um, stack {stack}: K(64) mean {mean:.5f}, "
          f"sigma/mean {100 * statistics.stdev(values) / mean:.3f} % over {samples} samples, "
          f"live gate area {gate_area:.0f} um2")
    for name, label in (("dk1", "K(1) - K(0)"), ("dk2", "K(2) - K(1)")):
        print(f"{label} in LSB of 1/36: mean {statistics.mean(steps[name]):.4f}, sigma {statistics.stdev(steps[name]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Bit 0 of the NMOS bank drawn in other forms, with its two lowest steps at the corners and in a
Monte Carlo at tt.

Usage: python studies/bank_bit0.py [SAMPLES]
"""
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucgmc import build, corners, ngspice, render
from aucgmc.primitives import bank

FOLDER = Path("build/studies/bank_bit0")
# half: two 0.5 um fingers in series (the bank at 327f33f); four: four 1.0 um fingers in series;
# split WxL/N: two 1.0 um fingers in series shared by two chains of N W x L um cascodes (one when /N is
# left out), to OUT and to DUMP
FORMS = ["half", "four", "split 0.42x1", "split 1x4", "split 1x20", "split 2x20", "split 2x20/2"]
CORNERS = ("tt", "ss_cold", "ff_hot")


class FormError(ValueError):
    pass


def devices(form: str) -> list[dict]:
    """The committed bank's devices with bit 0 in the given form. The slot's off leg is left out,
    because its gate is at VSS and it carries no current in the model."""
    params = bank.BankParams.load(build.PARAMS / "prim_bank_n.toml")
    group = bank.SPLIT[0]
    node = bank.GROUPS[group][3]
    kept = [device for device in bank.devices(params)
            if not device["name"].startswith(f"{group}_") and not device["name"].startswith(f"cas_{group}")]
    fingers, width, cascodes = None, 1.0, []
    if form == "half":
        fingers, width, cascodes = 2, 0.5, [("OUT", "CAS0", 0.42, 1.0, 1)]
    elif form == "four":
        fingers, cascodes = 4, [("OUT", "CAS0", 0.42, 1.0, 1)]
    elif form.startswith("split "):
        try:
            size, _, count = form.split()[1].partition("/")
            w, l = (float(part) for part in size.split("x"))
            stack = int(count) if count else 1
        except ValueError:
            raise FormError(f"a split form is 'split WxL' or 'split WxL/N' in um, not {form!r}") from None
        if w < 0.42 or l < 0.5:
            raise FormError(f"{form}: a cascode is at least 0.42 um wide and 0.5 um long")
        if stack < 1:
            raise FormError(f"{form}: a cascode chain holds at least one device")
        fingers, cascodes = 2, [("OUT", "CAS0", w, l, stack), ("DUMP", "CASD", w, l, stack)]
    else:
        raise FormError(f"no bit 0 form {form!r}; known: half, four, split WxL")
    chain = ["VSS"] + [f"{node}_s{k}" for k in range(1, fingers)] + [node]
    for k in range(fingers):
        kept.append(dict(name=f"{group}_leg_{k}", drain=chain[k + 1], gate="G", source=chain[k], w=width,
                         l=params.length_um))
    for drain, gate, w, l, stack in cascodes:
        name = f"cas_{group}_{drain.lower()}"
        links = [node] + [f"{name}_{k}" for k in range(1, stack)] + [drain]
        for k in range(stack):
            kept.append(dict(name=f"{name}_{k}", drain=links[k + 1], gate=gate, source=links[k], w=w, l=l))
    return kept


def netlist(form: str) -> str:
    return render.render("bank.sp.j2", name="prim_bank_n", params="prim_bank_n", ports=bank.ports("n"),
                         devices=devices(form), model=bank.DEVICE, rail="VSS")


def run(form: str, corner: str, seed: int | None = None) -> dict:
    folder = FOLDER / form.replace(" ", "_")
    deck = ("* bank_bit0: bit 0 as " + form + "\n" + corners.header(corner, seed is not None, seed)
            + f".include {(folder / 'prim_bank_n.spice').resolve()}\n" + build.bank_bench("prim_bank_n"))
    where = folder / (f"{corner}_seed{seed}" if seed is not None else corner)
    return ngspice.run(deck, where, expect=["dk1", "dk2"])


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    samples = int(argv[0]) if argv else 30
    for form in FORMS:
        folder = FOLDER / form.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "prim_bank_n.spice").write_text(netlist(form))
    jobs = [(form, corner, None) for form in FORMS for corner in CORNERS]
    jobs += [(form, "tt", seed) for form in FORMS for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(3) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    print("| Bit 0 as | Step | " + " | ".join(CORNERS) + " | Monte Carlo mean | Monte Carlo sigma |")
    print("|---|---|" + "---|" * (len(CORNERS) + 2))
    for form in FORMS:
        for step, label in (("dk1", "K(1) - K(0)"), ("dk2", "K(2) - K(1)")):
            nominal = [results[(form, corner, None)][step] * 36 for corner in CORNERS]
            drawn = [results[(form, "tt", seed)][step] * 36 for seed in range(1, samples + 1)]
            print(f"| {form} | {label} | " + " | ".join(f"{value:.4f}" for value in nominal)
                  + f" | {statistics.mean(drawn):.4f} | {statistics.stdev(drawn):.4f} |")
    print(f"Steps in LSB of 1/36; Monte Carlo at tt over seeds 1 to {samples}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

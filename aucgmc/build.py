import argparse
import os
import sys
from pathlib import Path

from aucgmc import magic, render
from aucgmc.primitives import bank, quad
from aucgmc.primitives.centroid import CentroidError

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "aucgmc" / "params"
CODES = (0, 1, 2, 64, 127)
BANK_BENCH = dict(vcas=1.45, iref_at_3v3="0.8u", vout=1.35, codes=CODES)
# The tail diode's current law follows the unit's tail units over the three corners.
QUAD_BENCH = dict(itail_slope="25n", itail_knee=1.2, vcm=1.35, vdrain=1.4, vfull=1.0, vstep=0.01, steered=0.95)


def kit_models() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech/combined/sky130.lib.spice")


def bank_netlist(params: bank.BankParams, polarity: str = "n", name: str | None = None) -> str:
    return render.render("bank.sp.j2", name=name or params.name, params=params.name, ports=bank.ports(polarity),
                         devices=bank.devices(params, polarity), model=bank.DEVICES[polarity],
                         rail=bank.RAILS[polarity])


def bank_bench(cell: str, netlist: Path | None = None, corner: str = "tt", temp: float = 27, vdd: float = 3.3) -> str:
    """The bank bench as signoff runs it, or with models and netlist of its own when netlist is given."""
    if netlist is None:
        return render.render("benches/bank.sp.j2", cell=cell, standalone=False, **BANK_BENCH)
    return render.render("benches/bank.sp.j2", cell=cell, standalone=True, models=kit_models(), corner=corner,
                         netlist=Path(netlist).resolve(), temp=temp, vdd=vdd, **BANK_BENCH)


def quad_netlist(params: quad.QuadParams) -> str:
    return render.render("quad.sp.j2", name=params.name, params=params.name, ports=quad.PORTS,
                         devices=quad.devices(params), model=quad.DEVICE)


def quad_bench(cell: str, params: quad.QuadParams, netlist: Path | None = None, corner: str = "tt", temp: float = 27,
               vdd: float = 3.3) -> str:
    """The quad bench as signoff runs it, or with models and netlist of its own when netlist is given.

    Its tail diode is one tail unit of params.
    """
    diode = dict(model=quad.DEVICE, w=params.tail_width_um, l=params.tail_length_um)
    if netlist is None:
        return render.render("benches/quad.sp.j2", cell=cell, diode=diode, standalone=False, **QUAD_BENCH)
    return render.render("benches/quad.sp.j2", cell=cell, diode=diode, standalone=True, models=kit_models(),
                         corner=corner, netlist=Path(netlist).resolve(), temp=temp, vdd=vdd, **QUAD_BENCH)


def build_bank(name: str, out: Path, layout: bool = True) -> None:
    params = bank.BankParams.load(PARAMS / f"{name}.toml")

    # NETLIST
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{name}.spice").write_text(bank_netlist(params))

    # BENCH
    (out / "bench").mkdir(parents=True, exist_ok=True)
    (out / "bench" / "bank.sp").write_text(bank_bench(name))

    # LAYOUT
    if layout:
        cell = bank.layout(params)
        mag_dir, gds = out / "mag", out / "gds" / f"{name}.gds"
        mag_dir.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        script = cell.tcl(mag_dir.resolve(), gds.resolve())
        magic.run(script, out / "magic" / name, [mag_dir / f"{name}.mag", gds])
        box = cell.bbox()
        (out / "reports").mkdir(parents=True, exist_ok=True)
        (out / "reports" / f"{name}.size").write_text(
            f"{name} {box.width / 1000:.3f} x {box.height / 1000:.3f} um, "
            f"{box.width * box.height / 1e6:.1f} um2\n")


def build_quad(name: str, out: Path, layout: bool = True) -> None:
    params = quad.QuadParams.load(PARAMS / f"{name}.toml")

    # NETLIST
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{name}.spice").write_text(quad_netlist(params))

    # BENCH
    (out / "bench").mkdir(parents=True, exist_ok=True)
    (out / "bench" / "quad.sp").write_text(quad_bench(name, params))

    # LAYOUT
    if layout:
        cell = quad.layout(params)
        mag_dir, gds = out / "mag", out / "gds" / f"{name}.gds"
        mag_dir.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        script = cell.tcl(mag_dir.resolve(), gds.resolve())
        magic.run(script, out / "magic" / name, [mag_dir / f"{name}.mag", gds])
        box = cell.bbox()
        (out / "reports").mkdir(parents=True, exist_ok=True)
        (out / "reports" / f"{name}.size").write_text(
            f"{name} {box.width / 1000:.3f} x {box.height / 1000:.3f} um, "
            f"{box.width * box.height / 1e6:.1f} um2\n")


def build_unit(out: Path) -> None:
    from aucgmc import unit

    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{unit.NAME}.spice").write_text(unit.netlist())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucgmc.build")
    parser.add_argument("what", choices=["netlists", "all"])
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        build_bank("prim_bank_n", args.out, layout=args.what == "all")
        build_quad("prim_quad_n", args.out, layout=args.what == "all")
        build_unit(args.out)
    except (bank.ParameterError, CentroidError, magic.MagicError, render.RenderError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

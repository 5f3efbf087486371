import argparse
import os
import sys
from pathlib import Path

from aucgmc import filter as lpf, filterbench, linearity, magic, render, unit
from aucgmc.primitives import bank, mim_array, quad, res_array, ring_shared, tg
from aucgmc.primitives.centroid import CentroidError
from aucgmc.primitives.parameters import PARAMS

ROOT = Path(__file__).resolve().parent.parent
CODES = (0, 1, 2, 64, 127)
# The cascode bias sits about where the unit's bias cell puts it at tt, VCN 1.45 V above VSS and VCP
# 1.75 V below VDD, and OUT at the filter's VREF for both banks.
BANK_BENCH = dict(iref_at_3v3="0.8u", vout=1.35, codes=CODES)
BANK_BENCHES = {"n": "bank", "p": "bank_p"}
BANK_CASCODE_BIAS = {"n": 1.45, "p": 1.75}
# The R(b) gates see 0.8 to 1.9 V, and 1.35 V is the filter's VREF.
TG_BENCH = dict(sense=0.01, step=0.01, window=(0.8, 1.9), levels={"0v8": 0.8, "1v35": 1.35, "1v9": 1.9})
# The tail diode's current law follows the unit's tail units over the three corners.
QUAD_BENCH = dict(itail_slope="25n", itail_knee=1.2, vcm=1.35, vdrain=1.4, vfull=1.0, vstep=0.01, steered=0.95)
# B sits at the filter's VREF, and 0.2 uA puts A 0.3 to 0.4 V above it, inside the swing of OUT.
RES_ARRAY_BENCH = dict(vref=1.35, current="0.2u")
# Both plates at the filter's VREF, and one frequency, since the extraction carries no resistance.
MIM_ARRAY_BENCH = dict(vref=1.35, frequency=1e6)


def kit_models() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech/combined/sky130.lib.spice")


def write_views(out: Path, name: str, netlist: str, bench: tuple[str, str] | None = None,
                cell: magic.Layout | None = None) -> None:
    """The netlist, the bench deck (its name and text) and the layout of one cell under out."""
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{name}.spice").write_text(netlist)
    if bench is not None:
        (out / "bench").mkdir(parents=True, exist_ok=True)
        (out / "bench" / f"{bench[0]}.sp").write_text(bench[1])
    if cell is not None:
        write_layout(cell, name, out)


def write_layout(cell: magic.Layout, name: str, out: Path) -> None:
    """Magic writes the cell's .mag and GDS, and the size report gives its bounding box."""
    mag_dir, gds = out / "mag", out / "gds" / f"{name}.gds"
    mag_dir.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    magic.run(cell.tcl(mag_dir.resolve(), gds.resolve()), out / "magic" / name, [mag_dir / f"{name}.mag", gds])
    box = cell.bbox()
    (out / "reports").mkdir(parents=True, exist_ok=True)
    (out / "reports" / f"{name}.size").write_text(
        f"{name} {box.width / 1000:.3f} x {box.height / 1000:.3f} um, {box.width * box.height / 1e6:.1f} um2\n")


def render_bench(template: str, netlist: Path | None, corner: str, temp: float, vdd: float | None,
                 **values) -> str:
    """A bench deck as signoff runs it, or with models and netlist of its own when netlist is given."""
    if netlist is None:
        return render.render(f"benches/{template}", standalone=False, **values)
    own = dict(vdd=vdd) if vdd is not None else {}
    return render.render(f"benches/{template}", standalone=True, models=kit_models(), corner=corner,
                         netlist=Path(netlist).resolve(), temp=temp, **own, **values)


def bank_bench(cell: str, netlist: Path | None = None, corner: str = "tt", temp: float = 27, vdd: float = 3.3,
               polarity: str = "n") -> str:
    """The bank bench as signoff runs it, or with models and netlist of its own when netlist is given."""
    if polarity not in bank.RAILS:
        raise ValueError(f"bank polarity is n or p, not {polarity!r}")
    common = dict(cell=cell, polarity=polarity, bench=BANK_BENCHES[polarity], vcas=BANK_CASCODE_BIAS[polarity],
                  **BANK_BENCH)
    return render_bench("bank.sp.j2", netlist, corner, temp, vdd, **common)


def quad_netlist(params: quad.QuadParams) -> str:
    return render.render("quad.sp.j2", name=params.name, params=params.name, ports=quad.PORTS,
                         devices=quad.devices(params), model=quad.DEVICE)


def quad_bench(cell: str, params: quad.QuadParams, netlist: Path | None = None, corner: str = "tt", temp: float = 27,
               vdd: float = 3.3) -> str:
    """The quad bench as signoff runs it, or with models and netlist of its own when netlist is given.

    Its tail diode is one tail unit of params.
    """
    diode = dict(model=quad.DEVICE, w=params.tail_width_um, l=params.tail_length_um)
    return render_bench("quad.sp.j2", netlist, corner, temp, vdd, cell=cell, diode=diode, **QUAD_BENCH)


def build_bank(name: str, out: Path, layout: bool = True, polarity: str = "n") -> None:
    params = bank.BankParams.load(PARAMS / f"{name}.toml")
    write_views(out, name, bank.netlist(params, polarity),
                (BANK_BENCHES[polarity], bank_bench(name, polarity=polarity)),
                bank.layout(params, polarity) if layout else None)


def tg_netlist(params: tg.TgParams, name: str | None = None) -> str:
    return render.render("tg.sp.j2", name=name or params.name, params=params.name, ports=tg.PORTS,
                         devices=tg.devices(params), fingers=params.fingers)


def tg_bench(cell: str, netlist: Path | None = None, corner: str = "tt", temp: float = 27, vdd: float = 3.3) -> str:
    """The transmission gate bench as signoff runs it, or with models and netlist of its own when netlist
    is given."""
    return render_bench("tg.sp.j2", netlist, corner, temp, vdd, cell=cell, **TG_BENCH)


def build_tg(out: Path, layout: bool = True, name: str = "prim_tg") -> None:
    params = tg.TgParams.load(PARAMS / f"{name}.toml")
    write_views(out, name, tg_netlist(params), ("tg", tg_bench(name)), tg.layout(params) if layout else None)


def build_quad(name: str, out: Path, layout: bool = True) -> None:
    params = quad.QuadParams.load(PARAMS / f"{name}.toml")
    write_views(out, name, quad_netlist(params), ("quad", quad_bench(name, params)),
                quad.layout(params) if layout else None)


def res_array_netlist(params: res_array.ResArrayParams) -> str:
    return render.render("res_array.sp.j2", name=params.name, params=params.name, ports=params.ports(),
                         devices=res_array.devices(params), model=params.model, segments=params.segments,
                         dummies=params.dummies)


def res_array_bench(cell: str, params: res_array.ResArrayParams, netlist: Path | None = None, corner: str = "tt",
                    temp: float = 27) -> str:
    """The resistor array bench as signoff runs it, or with models and netlist of its own when netlist is
    given."""
    nodes = ["0" if port == res_array.SUB else port.lower() for port in params.ports()]
    taps = [(tap, params.segments - position) for tap, position in params.ordered_taps()]
    common = dict(cell=cell, nodes=nodes, taps=taps, segments=params.segments, **RES_ARRAY_BENCH)
    return render_bench("res_array.sp.j2", netlist, corner, temp, None, **common)


def build_res_array(out: Path, layout: bool = True, name: str = "prim_res_array") -> None:
    params = res_array.ResArrayParams.load(PARAMS / f"{name}.toml")
    write_views(out, name, res_array_netlist(params), ("res_array", res_array_bench(name, params)),
                res_array.layout(params) if layout else None)


def mim_array_netlist(params: mim_array.MimArrayParams) -> str:
    return render.render("mim_array.sp.j2", name=params.name, params=params.name, ports=mim_array.PORTS,
                         devices=mim_array.devices(params), model=mim_array.DEVICE, side=params.side_um)


def mim_array_bench(cell: str, netlist: Path | None = None, corner: str = "tt", temp: float = 27,
                    vdd: float = 3.3) -> str:
    """The MIM array bench as signoff runs it, or with models and netlist of its own when netlist is given."""
    return render_bench("mim_array.sp.j2", netlist, corner, temp, vdd, cell=cell, **MIM_ARRAY_BENCH)


def build_mim_array(out: Path, layout: bool = True, name: str = "prim_mim_array") -> None:
    params = mim_array.MimArrayParams.load(PARAMS / f"{name}.toml")
    write_views(out, name, mim_array_netlist(params), ("mim_array", mim_array_bench(name)),
                mim_array.layout(params) if layout else None)


def build_ring_shared(out: Path, layout: bool = True) -> None:
    bank_params = bank.BankParams.load(PARAMS / "prim_bank_n.toml")
    quad_params = quad.QuadParams.load(PARAMS / "prim_quad_n.toml")
    netlist = render.render("ring_shared.sp.j2", name=ring_shared.NAME, bank=bank_params.name, quad=quad_params.name,
                            ports=ring_shared.PORTS, devices=ring_shared.devices(bank_params, quad_params),
                            model=bank.DEVICE)
    write_views(out, ring_shared.NAME, netlist, cell=ring_shared.layout(bank_params, quad_params) if layout else None)


def build_unit(out: Path) -> None:
    write_views(out, unit.NAME, unit.netlist())


# The filter's benches as signoff runs them: name, bench and gain code.
FILTER_BENCHES = [("lpf_pingpong", "pingpong", 64), ("lpf_pingpong_g0", "pingpong", 0), ("lpf_step", "step", 64),
                  ("lpf_supply", "supply", filterbench.SUPPLY_CODE[0]), ("lpf_offset", "offset", 64),
                  ("lpf_powerup", "powerup", 64)]


def build_filter(out: Path) -> None:
    write_views(out, lpf.NAME, lpf.netlist())
    (out / "bench").mkdir(parents=True, exist_ok=True)
    for name, bench, code in FILTER_BENCHES:
        (out / "bench" / f"{name}.sp").write_text(filterbench.deck(bench, code))
    (out / "bench" / "lpf_linearity.sp").write_text(linearity.deck(64))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucgmc.build")
    parser.add_argument("what", choices=["netlists", "all", "filter"])
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.what == "filter":
            build_filter(args.out)
            return 0
        build_bank("prim_bank_n", args.out, layout=args.what == "all")
        build_bank("prim_bank_p", args.out, layout=args.what == "all", polarity="p")
        build_tg(args.out, layout=args.what == "all")
        build_quad("prim_quad_n", args.out, layout=args.what == "all")
        build_ring_shared(args.out, layout=args.what == "all")
        build_res_array(args.out, layout=args.what == "all")
        build_mim_array(args.out, layout=args.what == "all")
        build_unit(args.out)
        build_filter(args.out)
    except (bank.ParameterError, CentroidError, magic.MagicError, render.RenderError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

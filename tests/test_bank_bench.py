from pathlib import Path

import pytest

from aucgmc import build, ngspice
from aucgmc.primitives import bank

PARAMS = build.PARAMS / "prim_bank_n.toml"
BANKS = {"n": "prim_bank_n", "p": "prim_bank_p"}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    params = bank.BankParams.load(PARAMS)
    path = tmp_path_factory.mktemp("bank") / "prim_bank_n.spice"
    path.write_text(bank.netlist(params))
    return path


@pytest.fixture(scope="module", params=["n", "p"])
def bank_netlist(request, tmp_path_factory):
    name = BANKS[request.param]
    params = bank.BankParams.load(build.PARAMS / f"{name}.toml")
    path = tmp_path_factory.mktemp(name) / f"{name}.spice"
    path.write_text(bank.netlist(params, request.param))
    return request.param, path


def test_ratio_matches_cell_count(bank_netlist, tmp_path):
    # K(g) = (72 + g) / 36 from the cell counts; a swapped reference and output gives 1 / K and a
    # lost finger per cell a factor of 2, both far outside 0.5 %
    polarity, netlist = bank_netlist
    codes = [f"k{code}" for code in build.CODES]
    values = ngspice.run(build.bank_bench(BANKS[polarity], netlist, polarity=polarity), tmp_path / "tt", expect=codes)
    for code in build.CODES:
        assert values[f"k{code}"] == pytest.approx((72 + code) / 36, rel=5e-3)


def test_lowest_steps_match_one_lsb(bank_netlist, tmp_path):
    # K(1) - K(0) and K(2) - K(1) are both 1/36 by hand. Codes 1 and 2 swapped in the bench, or CAS0
    # and CAS1 swapped, give 2/36 and -1/36; the half-width bit 0 of 327f33f read 11 % high here.
    polarity, netlist = bank_netlist
    values = ngspice.run(build.bank_bench(BANKS[polarity], netlist, polarity=polarity), tmp_path / "tt",
                         expect=["dk1", "dk2"])
    assert values["dk1"] == pytest.approx(1 / 36, rel=0.02)
    assert values["dk2"] == pytest.approx(1 / 36, rel=0.02)
    # each step is the difference of the printed ratios, which carry five digits
    assert values["dk1"] == pytest.approx(values["k1"] - values["k0"], abs=2e-4)
    assert values["dk2"] == pytest.approx(values["k2"] - values["k1"], abs=2e-4)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.bank_bench("prim_bank_n", tmp_path / "absent.spice"), tmp_path / "run", expect=["k64"])


def test_unknown_cell_fails(netlist, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.bank_bench("prim_bank_missing", netlist), tmp_path / "run", expect=["k64"])


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_signoff_deck_has_no_models_or_corner(polarity):
    # signoff supplies models, temperature and vdd; the deck must still use {vdd}
    deck = build.bank_bench(BANKS[polarity], polarity=polarity)
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd" not in deck
    assert "{vdd}" in deck and "(vdd - 0.9)" in deck


def test_unknown_polarity_is_refused():
    with pytest.raises(ValueError, match="polarity"):
        build.bank_bench("prim_bank_n", polarity="x")

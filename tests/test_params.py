import re
import tomllib
from pathlib import Path

import pytest

from aucgmc import build
from aucgmc.build import PARAMS
from aucgmc.primitives import bank
from aucgmc.primitives.bank import BankParams, ParameterError

CASES = Path(__file__).parent / "cases"
COMMITTED = tomllib.loads((PARAMS / "prim_bank_n.toml").read_text())
KEYS = list(BankParams.__dataclass_fields__)


def test_committed_params_load():
    params = BankParams.load(PARAMS / "prim_bank_n.toml")
    assert params == BankParams(**COMMITTED)
    assert set(COMMITTED) == set(KEYS)


# REFUSED PARAMETERS
@pytest.mark.parametrize("key", KEYS)
def test_missing_parameter_is_named(key):
    table = {name: value for name, value in COMMITTED.items() if name != key}
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        BankParams.from_dict(table)


def test_unknown_parameter_is_named():
    with pytest.raises(ParameterError, match=r"unknown parameter finger_count\b"):
        BankParams.from_dict({**COMMITTED, "finger_count": 2})


@pytest.mark.parametrize("key, value", [
    ("length_um", "20"),
    ("finger_width_um", True),
    ("cascode_width_um", -1.0),
    ("cascode_length_um", 0),
    ("split_width_um", "2"),
    ("split_length_um", -20.0),
    ("rows", 30.0),
    ("columns", "2"),
    ("rows", 1),
    ("stack", True),
    ("stack", 0),
    ("name", "prim bank"),
    ("name", 7),
])
def test_garbled_value_is_named(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        BankParams.from_dict({**COMMITTED, key: value})


def test_file_that_is_not_toml_fails():
    with pytest.raises(ParameterError, match="garbled.toml.*not valid TOML"):
        BankParams.load(CASES / "garbled.toml")


# NETLIST
def chain_end(device, by_source, ends):
    """The node that a series chain of transistors drives, followed through its inner nodes."""
    length = 1
    drain = device["drain"]
    while drain not in ends:
        (device,) = by_source[drain]
        drain = device["drain"]
        length += 1
    return drain, length


@pytest.mark.parametrize("stack", [1, 2, 3])
def test_devices_follow_the_weight_table(stack):
    params = BankParams.from_dict({**COMMITTED, "stack": stack})
    devices = bank.devices(params)
    nodes = {spec[3]: group for group, spec in bank.GROUPS.items()}
    ends = set(nodes) | set(bank.PORTS)
    by_source = {}
    for device in devices:
        by_source.setdefault(device["source"], []).append(device)

    live = {group: 0 for group in bank.GROUPS}
    for device in devices:
        if device["gate"] != "G":
            continue
        end, _ = chain_end(device, by_source, ends)
        live[nodes[end]] += 1
    assert live == {group: cells * fingers * stack for group, (cells, fingers, *_rest) in bank.GROUPS.items()}

    # every chain from VSS is exactly stack long
    for device in by_source["VSS"]:
        end, length = chain_end(device, by_source, ends)
        assert end in nodes and length == stack

    for group, (_, _, _, node, cascode_gate, cascode_drain) in bank.GROUPS.items():
        if group == bank.SPLIT[0]:
            continue
        (cascode,) = by_source[node]
        assert (cascode["gate"], cascode["drain"]) == (cascode_gate, cascode_drain)


@pytest.mark.parametrize("name, polarity", [("prim_bank_n", "n"), ("prim_bank_p", "p")])
def test_split_leg_has_two_matched_cascodes(name, polarity):
    # bit 0 is one full leg, shared by two chains of split_stack cascodes of one size: CAS0 to OUT
    # and CASD to DUMP
    params = BankParams.load(PARAMS / f"{name}.toml")
    group, gate, drain = bank.SPLIT
    _, fingers, share, node, cascode_gate, cascode_drain = bank.GROUPS[group]
    assert (fingers, share) == (1, 1)
    devices = bank.devices(params, polarity)
    by_source = {}
    for device in devices:
        by_source.setdefault(device["source"], []).append(device)
    ends = []
    for first in by_source[node]:
        chain = [first]
        while chain[-1]["drain"] not in bank.PORTS:
            (following,) = by_source[chain[-1]["drain"]]
            chain.append(following)
        assert len(chain) == params.split_stack
        assert {device["gate"] for device in chain} == {chain[0]["gate"]}
        assert {(device["w"], device["l"]) for device in chain} == {(params.split_width_um, params.split_length_um)}
        ends.append((chain[0]["gate"], chain[-1]["drain"]))
    assert sorted(ends) == sorted([(cascode_gate, cascode_drain), (gate, drain)])


@pytest.mark.parametrize("key, value", [("split_stack", 0), ("split_stack", 1.5)])
def test_split_stack_below_one_or_garbled_is_refused(key, value):
    with pytest.raises(ParameterError, match=key):
        BankParams.from_dict({**COMMITTED, key: value})


def test_netlist_has_no_multiplier():
    params = BankParams.load(PARAMS / "prim_bank_n.toml")
    devices = bank.devices(params)
    text = bank.netlist(params)

    lines = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(lines) == len(devices)
    assert not re.search(r"(?i)(^|\s)m\s*=", text)
    assert re.search(rf"^\.subckt {params.name} {' '.join(bank.PORTS)}$", text, re.M)


def test_odd_grid_is_reported_by_build(tmp_path, monkeypatch, capsys):
    text = (PARAMS / "prim_bank_n.toml").read_text()
    (tmp_path / "prim_bank_n.toml").write_text(re.sub(r"(?m)^rows = \d+$", "rows = 31", text))
    monkeypatch.setattr(build, "PARAMS", tmp_path)

    assert build.main(["all", "--out", str(tmp_path / "build")]) == 1
    assert re.search(r"^build: .*(\brows\b|31 x 2)", capsys.readouterr().err, re.M)

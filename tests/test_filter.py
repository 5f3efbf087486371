import re

import pytest

from aucgmc import corners, filter as lpf, ngspice, segments

KIT = "sky130_fd_pr__"
IDEAL = tuple("RCLEFGHBSWVI")


@pytest.fixture(scope="module")
def text():
    return lpf.netlist()


def cells(text: str) -> dict[str, str]:
    return {match.group(1): match.group(0) for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends \1$", text, re.M | re.S)}


def fields(line: str) -> list[str]:
    """The fields of a line before its parameters."""
    found = []
    for field in line.split():
        if "=" in field:
            break
        found.append(field)
    return found


def ports(body: str) -> list[str]:
    return fields(body.splitlines()[0])[2:]


def instance(body: str, name: str) -> list[str]:
    match = re.search(rf"^{name} .*$", body, re.M)
    assert match, f"no instance {name}"
    return fields(match.group(0))


def connections(text: str, parent: str, name: str) -> dict[str, str]:
    """Port of the instantiated cell to net of the parent, for one instance."""
    line = instance(cells(text)[parent], name)
    cell_ports = ports(cells(text)[line[-1]])
    assert len(cell_ports) == len(line) - 2, f"{name} has {len(line) - 2} nets for {len(cell_ports)} ports"
    return dict(zip(cell_ports, line[1:-1]))


# STRUCTURE
def test_every_subcircuit_is_defined_once(text):
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    used = {fields(line)[-1] for line in text.splitlines() if line.startswith("X")}
    assert {cell for cell in used if not cell.startswith(KIT)} <= set(names)


def test_no_multiplier_anywhere(text):
    assert not re.search(r"\bm\s*=", text, re.I)


def test_no_ideal_element_inside_any_subcircuit(text):
    defined = cells(text)
    assert len(defined) == len(re.findall(r"^\.subckt ", text, re.M))
    for name, body in defined.items():
        lines = body.splitlines()[1:-1]
        assert not [line for line in lines if line[:1].upper() in IDEAL], name
        for line in lines:
            if line.startswith("X"):
                cell = fields(line)[-1]
                assert cell.startswith(KIT) or cell in defined, line


def test_filter_ports(text):
    assert ports(cells(text)[lpf.NAME]) == lpf.PORTS


@pytest.mark.parametrize("unit_name", ["a", "b"])
def test_each_unit_has_its_own_signal_nets(text, unit_name):
    nets = connections(text, lpf.NAME, f"XU{unit_name.upper()}")
    assert instance(cells(text)[lpf.NAME], f"XU{unit_name.upper()}")[-1] == lpf.CELLS["unit"]
    for signal in lpf.SIGNALS:
        assert nets[signal.upper()] == f"{signal}_{unit_name}"
    assert nets["HOLD"] == f"hold_{unit_name}"
    assert nets["UOUT"] == f"uout_{unit_name}"
    assert all(nets[port] == port for port in ("INP", "INN", "VREF", "OUT"))

    # the clock generator drives the same nets from its ports of that unit
    clock = connections(text, lpf.NAME, "XCLK")
    for signal in lpf.SIGNALS:
        assert clock[f"{signal}_{unit_name}"] == f"{signal}_{unit_name}"


# R(B) STRING
def segment_count(body: str, name: str) -> int:
    match = re.search(rf"^\* {name}: (\d+) res_xhigh_po_0p69 segments in series", body, re.M)
    assert match, f"no segment count for {name}"
    return int(match.group(1))


def test_band_strings_have_their_segment_counts(text):
    strings = {lpf.CELLS["fixed"]: 14, **{lpf.bit_string(bit): 2 ** bit for bit in range(8)}}
    for name, count in strings.items():
        assert segment_count(text, name) == count
        body = cells(text)[name]
        devices = [line for line in body.splitlines() if line.startswith("X")]
        assert len(devices) == 1
        assert f"l={{ 0.0592 + {segments.merged_body_um(count):.4f} * seg_scale }}" in devices[0]
    assert sum(strings.values()) == 14 + 255


def test_band_string_chain_and_switches(text):
    body = cells(text)[lpf.CELLS["rb"]]
    assert instance(body, "XRF")[1:] == ["OUT", "t8", "VSS", lpf.CELLS["fixed"]]
    for bit in range(8):
        low = "VREF" if bit == 0 else f"t{bit}"
        assert instance(body, f"XR{bit}")[1:] == [f"t{bit + 1}", low, "VSS", lpf.bit_string(bit)]
        assert instance(body, f"XS{bit}")[1:] == [f"t{bit + 1}", low, f"BN{bit}", f"BP{bit}", "VDD", "VSS",
                                                  lpf.CELLS["r_bit"]]


def test_band_switch_closes_when_its_bit_is_zero(text):
    # BN is B inverted and gates the nfet, BP is BN inverted and gates the pfet
    switch = cells(text)[lpf.CELLS["r_bit"]]
    assert re.search(rf"^XMN1 a on b vss {KIT}nfet_\S+ ", switch, re.M)
    assert re.search(rf"^XMP1 a onb b vdd {KIT}pfet_\S+ ", switch, re.M)
    codes = cells(text)[lpf.CELLS["codes"]]
    band = connections(text, lpf.NAME, "XR")
    drivers = connections(text, lpf.NAME, "XCODES")
    for bit in range(8):
        assert instance(codes, f"XIB{bit}")[1:3] == [f"B{bit}", f"BN{bit}"]
        assert instance(codes, f"XIP{bit}")[1:3] == [f"BN{bit}", f"BP{bit}"]
        assert band[f"BN{bit}"] == drivers[f"BN{bit}"] == f"bn{bit}"
        assert band[f"BP{bit}"] == drivers[f"BP{bit}"] == f"bp{bit}"
        assert drivers[f"B{bit}"] == f"B{bit}"


# FILTER CAPACITOR
def test_filter_capacitor_is_twenty_mim_units_from_out_to_vref(text):
    body = cells(text)[lpf.CELLS["c"]]
    units = [line for line in body.splitlines() if line.startswith("X")]
    assert len(units) == 20
    assert all(line.split()[1:4] == ["top", "bot", segments.CAP_MODEL] for line in units)
    assert connections(text, lpf.NAME, "XC") == {"top": "OUT", "bot": "VREF"}


# PARAMETERS
def test_garbled_parameters_are_refused(tmp_path):
    path = tmp_path / "gmc_lpf.toml"
    path.write_text("[strings]\nfixed = \n")
    with pytest.raises(segments.ParameterError, match="not readable as TOML"):
        lpf.netlist(path)


@pytest.mark.parametrize("table, line", [
    ("switches", r"^\[switches\]\nr_bit = .*\n"),
    ("capacitor units", r"^units = \d+\n"),
], ids=["switches", "capacitor_units"])
def test_missing_table_is_refused(tmp_path, table, line):
    path = tmp_path / "gmc_lpf.toml"
    text, count = re.subn(line, "", lpf.PARAMS.read_text(), flags=re.M)
    assert count == 1, table
    path.write_text(text)
    with pytest.raises(segments.ParameterError):
        lpf.netlist(path)


# MERGED STRING IN NGSPICE
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_merged_string_matches_the_segments(tmp_path, corner):
    # 10 mV per segment, low end at VREF as in R(b)
    deck = f"""* merged and segmented string
{corners.header(corner)}
{segments.string_netlist("seg_string", 54)}
{segments.string_netlist("seg_merged", 54, merged=True)}
VLOW low 0 1.35
VSTRING string low 0.54
VMERGED merged low 0.54
XSTRING string low 0 seg_string
XMERGED merged low 0 seg_merged
.control
op
let r_string = 0.54 / -i(vstring)
let r_merged = 0.54 / -i(vmerged)
print r_string r_merged
.endc
.end
"""
    values = ngspice.run(deck, tmp_path, expect=["r_string", "r_merged"], timeout=60)
    assert values["r_merged"] == pytest.approx(values["r_string"], rel=1e-3)
    assert values["r_string"] == pytest.approx(54 * 54.9e3, rel=0.2)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import area_against_one_device_generators as study  # noqa: E402
from aucgmc.build import PARAMS  # noqa: E402
from aucgmc.primitives import bank  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORTS = CASES / "area_reports"


def nfet():
    return study.kinds(REPORTS)[0]


# TABLE ARITHMETIC
def test_ratio_and_table_against_hand_values():
    kind = study.Kind("nfet_g5v0d10v5", "g", {}, "prim_bank_n", 320, "counted")
    row = study.Row(kind, generator_area=24810.3, array_area=15089.8)
    assert row.ratio == pytest.approx(0.60821, abs=1e-5)
    assert "| nfet_g5v0d10v5 | 320 | 24810.3 | 15089.8 (prim_bank_n) | 0.608 |" in study.table([row])

    # the sense is ours over the generator's, so a larger array reads above 1
    assert study.ratio(300.0, 200.0) == pytest.approx(1.5)
    assert study.ratio(200.0, 300.0) == pytest.approx(2 / 3)


@pytest.mark.parametrize("areas", [(None, 100.0), (100.0, None), (0.0, 100.0), (100.0, -1.0)])
def test_ratio_of_a_missing_or_empty_area_fails(areas):
    with pytest.raises(study.StudyError):
        study.ratio(*areas)


# OUR AREAS
def test_array_area_from_build_report():
    assert study.array_area(REPORTS, "prim_bank_n") == pytest.approx(174.995 * 86.230, rel=1e-9)


def test_missing_area_report_fails_clearly():
    with pytest.raises(study.StudyError, match=r"prim_mim_array: no area, because .*prim_mim_array\.size is missing"):
        study.array_area(REPORTS, "prim_mim_array")


@pytest.mark.parametrize("name", ["prim_res_array", "prim_quad_n"])
def test_garbled_area_report_fails(name):
    with pytest.raises(study.StudyError, match=name):
        study.array_area(REPORTS, name)


def test_area_report_rounding_limit(tmp_path):
    # the report rounds the area to 0.1 um2, so 0.05 off is rounding and 0.11 off is a wrong file
    (tmp_path / "cell.size").write_text("cell 10.000 x 10.000 um, 100.05 um2\n")
    assert study.array_area(tmp_path, "cell") == pytest.approx(100.0)
    (tmp_path / "cell.size").write_text("cell 10.000 x 10.000 um, 100.11 um2\n")
    with pytest.raises(study.StudyError, match="100.11"):
        study.array_area(tmp_path, "cell")


def test_missing_array_is_reported_as_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "generator_grid", lambda kind, folder: (1000.0, ["stand-in"]))
    status = study.main(["--reports", str(REPORTS), "--out", str(tmp_path)])
    report = (tmp_path / "report.md").read_text()
    assert status == 1
    assert "| nfet_g5v0d10v5 | 320 | 1000.0 | 15089.8 (prim_bank_n) | 15.090 |" in report
    assert "| cap_mim_m3_1 | 16 | 1000.0 | not run (prim_mim_array) | not run |" in report
    assert "| res_xhigh_po_0p69 | 31 | 1000.0 | not run (prim_res_array) | not run |" in report
    assert "prim_mim_array.size is missing" in report


# COUNT
def test_bank_count_against_hand_count():
    # 60 cells of four fingers in the netlist, four of them off legs of bits 1 and 0; 30 rows with a
    # 2 um dummy at each end; two dummy rows of 8 full fingers and two 2 um ends
    count, origin = study.bank_count(bank.BankParams.load(PARAMS / "prim_bank_n.toml"))
    assert count == 240 + 60 + 2 * 10
    assert "236 live and 84 dummy (4 off legs, 16 in the dummy rows, 64 of 2 um" in origin


# MAGIC OUTPUT
def test_magic_output_is_read():
    found = study.parse((CASES / "area_magic_grid.txt").read_text(), ["device", "grid", "grid_drc"])
    assert found == {"device": (-2228, -358, 2228, 358), "grid": (-65, -65, 35457, 27873), "grid_drc": (0,)}


@pytest.mark.parametrize("line", [
    "AREA_STUDY grid 0 0 12x 40",
    "AREA_STUDY grid 0 0 100",
    "AREA_STUDY grid 0 0 100 200 300",
    "AREA_STUDY grid 0 0 1.5 200",
    "AREA_STUDY grid 100 0 100 200",
    "AREA_STUDY gird 0 0 100 200",
    "AREA_STUDY",
])
def test_garbled_magic_line_fails(line):
    with pytest.raises(study.StudyError):
        study.parse(f"Loading DRC CIF style.\n{line}\n", ["grid"])


def test_missing_or_repeated_magic_line_fails():
    with pytest.raises(study.StudyError, match="no grid_drc"):
        study.parse("AREA_STUDY grid 0 0 100 200\n", ["grid", "grid_drc"])
    with pytest.raises(study.StudyError, match="twice"):
        study.parse("AREA_STUDY grid_drc 0\nAREA_STUDY grid_drc 3\n", ["grid_drc"])


# GRID
def test_grid_shape_follows_the_cell_outline():
    assert study.grid_shape(6, 10, 40, 0, 0) == (6, 1)
    assert study.grid_shape(6, 40, 10, 0, 0) == (1, 6)
    assert study.grid_shape(31, 578, 4756, -78, -78) == (31, 1)
    with pytest.raises(study.StudyError):
        study.grid_shape(0, 10, 10, 0, 0)


def fake_magic(gaps, grid=None, errors=0, device="0 0 100 200"):
    def run(script, folder, outputs):
        if "smallest_gap" in script:
            return f"AREA_STUDY device {device}\nAREA_STUDY gap {gaps[0]} {gaps[1]}\n"
        return f"AREA_STUDY device {device}\nAREA_STUDY grid {grid}\nAREA_STUDY grid_drc {errors}\n"
    return run


def test_grid_area_from_the_scan(monkeypatch, tmp_path):
    # four cells of 0.5 x 1.0 um in a 2 x 2 grid with 0.1 um between columns and 0.05 um between rows
    monkeypatch.setattr(study.magic, "run", fake_magic((20, 10), "0 0 220 410"))
    kind = study.Kind("probe", "g", {}, "cell", 4)
    area, notes = study.generator_grid(kind, tmp_path)
    assert area == pytest.approx(1.1 * 2.05)
    assert "spacing 0.100 um between columns and 0.050 um between rows" in notes[2]


@pytest.mark.parametrize("gaps, message", [((study.GAP_LIMIT + 1, 0), "apart fail"),
                                           ((0, study.GAP_LIMIT + 1), "apart fail"),
                                           ((-study.GAP_LIMIT, 0), "rings merge"),
                                           ((0, -study.GAP_LIMIT), "rings merge")])
def test_scan_past_its_ends_fails(monkeypatch, tmp_path, gaps, message):
    monkeypatch.setattr(study.magic, "run", fake_magic(gaps, "0 0 200 400"))
    with pytest.raises(study.StudyError, match=message):
        study.generator_grid(study.Kind("probe", "g", {}, "cell", 4), tmp_path)


def test_scan_at_its_ends_passes(monkeypatch, tmp_path):
    # 5 um cells, 2 um apart between columns and 1.995 um into each other between rows
    limit = study.GAP_LIMIT
    monkeypatch.setattr(study.magic, "run", fake_magic((limit, 1 - limit), "0 0 2400 1601", device="0 0 1000 1000"))
    area, _ = study.generator_grid(study.Kind("probe", "g", {}, "cell", 4), tmp_path)
    assert area == pytest.approx(12.0 * 8.005)


@pytest.mark.parametrize("grid, errors, message", [("0 0 221 410", 0, "as placed"), ("0 0 220 410", 1, "DRC finds 1")])
def test_misplaced_or_dirty_grid_fails(monkeypatch, tmp_path, grid, errors, message):
    monkeypatch.setattr(study.magic, "run", fake_magic((20, 10), grid, errors))
    with pytest.raises(study.StudyError, match=message):
        study.generator_grid(study.Kind("probe", "g", {}, "cell", 4), tmp_path)


# ONE GENERATED DEVICE
def test_one_generated_nfet_against_hand_size(tmp_path):
    # Along the gate length: the contacted source and drain (0.29 um each), 0.38 um to the ring, the
    # 0.29 um tap and the generator's 0.18 um p-well margin on each side. Across: the poly and its
    # contact strip (0.44 um), then the same ring on each side.
    width, height = study.device_size(nfet(), tmp_path)
    ring = 0.38 + 0.29 + 0.18
    assert width == pytest.approx(20.0 + 2 * (0.29 + ring), rel=0.1)
    assert height == pytest.approx(1.0 + 2 * (0.44 + ring), rel=0.1)

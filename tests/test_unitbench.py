import numpy

import pytest

from aucgmc import measure, unit, unitbench


def test_gm_figures_sign_and_hand_value():
    # 1 uS inverting: the output current falls by 40 nA over the 40 mV between the two points
    values = {"ilow": 20e-9, "ihigh": -20e-9}
    figures = unitbench.gm_figures(values, 64, (72 + 64) / 36 / 1e-6)
    assert figures["gm"] == pytest.approx(1e-6)
    assert figures["gm_ratio"] == pytest.approx(1.0)
    assert figures["iout"] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(measure.MeasureError, match="false operating point"):
        unitbench.gm_figures({"ilow": -20e-9, "ihigh": 20e-9}, 64, (72 + 64) / 36 / 1e-6)


def test_gm_figures_just_inside_and_past_the_plausible_band():
    hand = (72 + 64) / 36 / 1e-6
    assert unitbench.gm_figures({"ilow": 20.2e-9, "ihigh": -20.2e-9}, 64, hand * 1.98)["gm_ratio"] < 2
    with pytest.raises(measure.MeasureError):
        unitbench.gm_figures({"ilow": 20.2e-9, "ihigh": -20.2e-9}, 64, hand * 2.02)


def test_gm_figures_missing_point_fails():
    with pytest.raises(KeyError):
        unitbench.gm_figures({"ilow": 1e-9}, 64, 1.0)


def test_ro_figure_hand_value():
    # OUT 0.2 V higher takes 0.4 nA more into the unit: 0.5 GOhm
    assert unitbench.ro_figure({"ilow": 0.2e-9, "ihigh": -0.2e-9}) == pytest.approx(0.5e9)
    with pytest.raises(measure.MeasureError):
        unitbench.ro_figure({"ilow": 1e-9, "ihigh": 1e-9})


def sweep(currents, node2=None):
    node2 = [unitbench.INN] * len(currents) if node2 is None else node2
    return {"x": numpy.linspace(0, 3.3, len(currents)), "iaux": numpy.array(currents, dtype=float),
            "vn2": numpy.array(node2, dtype=float)}


def test_hold_sweep_correct_sense_passes():
    figures = unitbench.hold_sweep_figures(sweep([150e-9, 150e-9, 50e-9, -50e-9, -200e-9, -200e-9]), 35e-9)
    assert figures["full_low"] == pytest.approx(150e-9)
    assert figures["full_high"] == pytest.approx(-200e-9)
    assert 1.32 < figures["zero_v"] < 1.98
    assert figures["gma"] > 0


def test_hold_sweep_wrong_sense_fails():
    with pytest.raises(measure.MeasureError, match="wrong sense"):
        unitbench.hold_sweep_figures(sweep([-150e-9, -150e-9, -50e-9, 50e-9, 200e-9, 200e-9]), 35e-9)


def test_hold_sweep_short_end_fails_just_past_the_limit():
    currents = [36e-9, 36e-9, 10e-9, -10e-9, -200e-9, -200e-9]
    assert unitbench.hold_sweep_figures(sweep(currents), 35e-9)["full_low"] == pytest.approx(36e-9)
    with pytest.raises(measure.MeasureError):
        unitbench.hold_sweep_figures(sweep(currents), 37e-9)


def test_hold_sweep_that_never_crosses_fails():
    # the DR7 case: the imbalance holds the output one way over the whole sweep
    with pytest.raises(measure.MeasureError, match="crosses zero 0 times"):
        unitbench.hold_sweep_figures(sweep([-5e-9, -5e-9, -50e-9, -100e-9, -200e-9, -200e-9]), 1e-9)


def test_step_figures_hand_exponential():
    t = numpy.linspace(0, 20e-6, 20001)
    tau = 0.8e-6
    y = numpy.where(t < 1e-6, 0.0, 1e-6 * (1 - numpy.exp(-(t - 1e-6) / tau)))
    figures = unitbench.step_figures({"x": t, "iout": y}, 1e-6, 0.01e-6)
    assert figures["tau"] == pytest.approx(tau, rel=0.01)
    assert figures["settle"] == pytest.approx(tau * numpy.log(100), rel=0.01)


def test_deck_refuses_a_code_out_of_range(tmp_path):
    with pytest.raises(ValueError):
        unitbench.deck("gm", tmp_path / "x.spice", code=128)


def test_hold_sweep_drops_false_points_and_counts_them():
    currents = [150e-9] * 5 + [-18e-6] + [50e-9, -50e-9] + [-200e-9] * 12
    node2 = [1.0] * 5 + [5.2] + [1.0] * 14
    figures = unitbench.hold_sweep_figures(sweep(currents, node2), 35e-9)
    assert figures["dropped"] == 1
    assert figures["full_low"] == pytest.approx(150e-9)


def test_hold_sweep_with_many_false_points_fails():
    currents = [150e-9, 150e-9, 50e-9, -50e-9, -200e-9, -200e-9]
    with pytest.raises(measure.MeasureError, match="false operating points"):
        unitbench.hold_sweep_figures(sweep(currents, [1.0, 5.2, 1.0, 1.0, 1.0, 1.0]), 35e-9)


def stand_in(tmp_path, farads):
    # resistors to VSS on every port, a known capacitor on UOUT, and the inner nodes that the bench
    # starts from, so that its .nodeset lines find them
    segments = unit.load()["strings"]["r1"]
    lines = [".subckt stand_in_string a b sub"]
    lines += [f"R{k} {'a' if k == 0 else f'a_{k}'} {'b' if k == segments - 1 else f'a_{k + 1}'} 1k" for k in range(segments)]
    lines += [".ends stand_in_string", ".subckt stand_in_inner x", "Rnb nb x 1k", "Rd2 d2 x 1k", "Rtail tail x 1k",
              ".ends stand_in_inner"]
    lines += [f".subckt {unit.BIAS} {' '.join(unit.BIAS_PORTS)} seg_scale=1"]
    lines += [f"R{name} {name} VSS 1meg" for name in unit.BIAS_PORTS if name != "VSS"] + [f".ends {unit.BIAS}"]
    lines += [f".subckt {unit.NAME} {' '.join(unit.PORTS)} seg_scale=1"]
    lines += [f"R{name} {name} VSS 1meg" for name in unit.PORTS if name not in ("VSS", "UOUT")]
    lines += ["XR1 INP nr VSS stand_in_string", "XR1P INN nrp VSS stand_in_string", "XLOOP g stand_in_inner",
              "XA1 g stand_in_inner"]
    lines += [f"R{node} {node} VSS 1meg" for node in ("n2", "ref", "g", "pref")]
    lines += [f"CPAR UOUT VSS {farads}", "RUOUT UOUT VSS 1g", f".ends {unit.NAME}"]
    path = tmp_path / "stand_in.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cpar_reads_a_known_capacitor(tmp_path):
    # a stand-in unit with 100 fF on its output: the AC reading must give 100 fF, not 2 pi times more
    # nor a negative value
    value = unitbench.run(tmp_path / "cpar", "cpar", stand_in(tmp_path, "100f"), ["cpar"],
                          phases=dict(live=True, az=False, s1on=False, sout=False))["cpar"]
    assert value == pytest.approx(100e-15, rel=1e-3)


def test_cpar_missing_netlist_fails(tmp_path):
    from aucgmc import ngspice
    with pytest.raises(ngspice.SimulationError):
        unitbench.run(tmp_path / "cpar", "cpar", tmp_path / "absent.spice", ["cpar"])

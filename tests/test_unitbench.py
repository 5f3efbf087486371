import numpy

import pytest

from aucgmc import measure, state, unit, unitbench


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


def stand_in(tmp_path, farads, node2="INN"):
    # resistors to VSS on every port, a known capacitor on UOUT, and node 2 tied to INN or elsewhere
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
    lines += [f"Rn2 n2 {node2} 1k"] + [f"R{node} {node} VSS 1meg" for node in ("ref", "g", "pref")]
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


def test_start_run_keeps_the_ramped_state(tmp_path):
    netlist = stand_in(tmp_path, "100f")
    unitbench.run(tmp_path / "raw", "raw", netlist, ["iout", "vn2"])
    nodeset = (tmp_path / "raw" / "start" / "start.nodeset").read_text()
    assert "v(xu.n2)" in nodeset and ".ic" not in nodeset
    start = (tmp_path / "raw" / "start" / "deck.sp").read_text()
    assert "optran 0 0 0 1e-07 0.00015 5e-05" in start
    assert "start.nodeset" in (tmp_path / "raw" / "deck.sp").read_text()
    assert unitbench.retries(tmp_path / "raw") == 0


def test_start_state_left_by_an_earlier_run_is_not_reused(tmp_path, monkeypatch):
    # a start run that writes no state must fail, even where an earlier run left one in its folder
    netlist = stand_in(tmp_path, "100f")
    unitbench.run(tmp_path / "raw", "raw", netlist, ["iout"])
    monkeypatch.setattr(unitbench, "START_FILE", "elsewhere.ic")
    (tmp_path / "raw" / "start" / "elsewhere.ic").write_text(".ic v(xu.n2) = 1\n")
    original = unitbench.deck
    monkeypatch.setattr(unitbench, "deck", lambda *args, **kwargs: original(*args, **kwargs).replace(
        "wrnodev elsewhere.ic", ""))
    with pytest.raises(measure.MeasureError, match="wrote no elsewhere.ic"):
        unitbench.run(tmp_path / "raw", "raw", netlist, ["iout"])


def test_start_with_node2_away_from_inn_fails(tmp_path):
    # node 2 held at VSS: the supply ramp ends 1 V from INN, and the run must stop there
    netlist = stand_in(tmp_path, "100f", node2="VSS")
    with pytest.raises(measure.MeasureError, match="after the supply ramp"):
        unitbench.run(tmp_path / "raw", "raw", netlist, ["iout"])
    assert not (tmp_path / "raw" / "deck.sp").exists()
    # inside the rails, so the circuit may hold it: no retry
    assert unitbench.retries(tmp_path / "raw") == 0


def test_start_just_inside_and_past_the_node2_tolerance(tmp_path):
    # node 2 tied to a source 40 mV and then 60 mV above INN, either side of the 50 mV tolerance
    for offset, fails in ((0.04, False), (0.06, True)):
        netlist = stand_in(tmp_path, "100f", node2="n2bias")
        text = netlist.read_text().replace(f".ends {unit.NAME}", f"VN2 n2bias INN {offset}\n.ends {unit.NAME}")
        netlist.write_text(text)
        folder = tmp_path / f"raw{offset}"
        if fails:
            with pytest.raises(measure.MeasureError, match="after the supply ramp"):
                unitbench.run(folder, "raw", netlist, ["iout"])
        else:
            assert unitbench.run(folder, "raw", netlist, ["iout"])["vn2"] == pytest.approx(unitbench.INN + offset, abs=1e-3)


def test_cpar_missing_netlist_fails(tmp_path):
    from aucgmc import ngspice
    with pytest.raises(ngspice.SimulationError):
        unitbench.run(tmp_path / "cpar", "cpar", tmp_path / "absent.spice", ["cpar"])


def first_order(tau, rising, amplitude=0.6e-6, start=1e-6, stop=41e-6):
    t = numpy.linspace(0, stop, 40001)
    shape = numpy.where(t < start, 0.0, 1 - numpy.exp(-(t - start) / tau))
    return {"x": t, "iout": amplitude * (shape if rising else 1 - shape)}


@pytest.mark.parametrize("tau_rise, tau_fall", [(0.8e-6, 1.2e-6), (1.2e-6, 0.8e-6)])
def test_handover_charge_of_two_first_order_responses(tau_rise, tau_fall):
    # the sum stays I (tau_fall - tau_rise) above its final value: +-0.24 pC for 0.6 uA, with the sign
    # following the slower of the two
    figures = unitbench.handover_figures(first_order(tau_rise, True), first_order(tau_fall, False), 1e-6)
    assert figures["charge"] == pytest.approx(0.6e-6 * (tau_fall - tau_rise), rel=0.01)
    assert figures["charge_rise"] == pytest.approx(-0.6e-6 * tau_rise, rel=0.01)
    assert figures["charge_fall"] == pytest.approx(0.6e-6 * tau_fall, rel=0.01)
    assert figures["step"] == pytest.approx(0.6e-6, rel=1e-3)
    assert figures["settle_rise"] == pytest.approx(tau_rise * numpy.log(100), rel=0.01)
    assert figures["settle_fall"] == pytest.approx(tau_fall * numpy.log(100), rel=0.01)


def test_handover_sinking_pair_keeps_the_sign_rule():
    # a negative input: the rise steps down and the fall steps up, and the charge is -I (tau_fall - tau_rise)
    rise, fall = first_order(0.8e-6, True, -0.6e-6), first_order(1.2e-6, False, -0.6e-6)
    assert unitbench.handover_figures(rise, fall, 1e-6)["charge"] == pytest.approx(-0.6e-6 * 0.4e-6, rel=0.01)


def test_handover_equal_responses_leave_no_charge():
    figures = unitbench.handover_figures(first_order(1e-6, True), first_order(1e-6, False), 1e-6)
    assert abs(figures["charge"]) < 1e-3 * 0.6e-6 * 1e-6


def test_handover_two_rises_are_refused():
    # a swapped edge: both runs step the same way, which is no hand-over
    with pytest.raises(measure.MeasureError, match="opposite senses"):
        unitbench.handover_figures(first_order(1e-6, True), first_order(1e-6, True), 1e-6)


def test_handover_run_not_settled_fails():
    # tau of 10 us in a 40 us record leaves 2 % of the step over the last fifth
    with pytest.raises(measure.MeasureError, match="not settled"):
        unitbench.handover_figures(first_order(10e-6, True), first_order(1e-6, False), 1e-6)


def test_handover_missing_or_garbled_record_fails():
    good = first_order(1e-6, False)
    with pytest.raises(measure.MeasureError, match="no time or no iout"):
        unitbench.handover_figures({"x": good["x"]}, good, 1e-6)
    garbled = first_order(1e-6, True)
    garbled["iout"][500] = numpy.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        unitbench.handover_figures(garbled, good, 1e-6)


def probe_node(tmp_path, reference, offset):
    # the stand-in with one more node, offset volts from reference
    netlist = stand_in(tmp_path, "100f")
    netlist.write_text(netlist.read_text().replace(
        f".ends {unit.NAME}", f"VPROBE probe {reference} {offset}\nRPROBE probe VSS 1meg\n.ends {unit.NAME}"))
    return netlist


@pytest.mark.parametrize("reference, offset, fails", [("VDD", 0.6, "3.9"), ("VDD", 0.4, None), ("VSS", -0.6, "-0.6")])
def test_start_node_just_inside_and_past_the_rails(tmp_path, reference, offset, fails):
    netlist = probe_node(tmp_path, reference, offset)
    if fails is None:
        unitbench.run(tmp_path / "raw", "raw", netlist, ["iout"])
        return
    with pytest.raises(state.RailError, match=rf"farthest xu.probe at {fails} V"):
        unitbench.run(tmp_path / "raw", "raw", netlist, ["iout"])
    # a state of the solver: every step was tried
    assert unitbench.retries(tmp_path / "raw") == len(unitbench.RAMP_STEPS) - 1


def with_bad_node(monkeypatch, when):
    # a node 0.6 V above VDD in the decks that when picks
    original = unitbench.deck

    def deck(*args, **kwargs):
        text = original(*args, **kwargs)
        if when(kwargs.get("ramp")):
            text = text.replace(".control", "VBAD bad 0 {vdd + 0.6}\nRBAD bad 0 1meg\n.control", 1)
        return text
    monkeypatch.setattr(unitbench, "deck", deck)


def test_start_outside_the_rails_once_passes_on_the_retry(tmp_path, monkeypatch):
    with_bad_node(monkeypatch, lambda ramp: ramp == unitbench.RAMP_STEPS[0])
    unitbench.run(tmp_path / "raw", "raw", stand_in(tmp_path, "100f"), ["iout"])
    assert unitbench.retries(tmp_path / "raw") == 1


def test_start_outside_the_rails_at_every_step_fails(tmp_path, monkeypatch):
    with_bad_node(monkeypatch, lambda ramp: ramp is not None)
    with pytest.raises(measure.MeasureError, match="every start failed"):
        unitbench.run(tmp_path / "raw", "raw", stand_in(tmp_path, "100f"), ["iout"])
    assert unitbench.retries(tmp_path / "raw") == len(unitbench.RAMP_STEPS) - 1


@pytest.mark.parametrize("analysis, expect", [("raw", ["iout"]), ("gm", ["ilow", "ihigh"])])
def test_dc_solution_outside_the_rails_fails_without_a_retry(tmp_path, monkeypatch, analysis, expect):
    with_bad_node(monkeypatch, lambda ramp: ramp is None)
    with pytest.raises(state.RailError, match="farthest bad at 3.9 V"):
        unitbench.run(tmp_path / analysis, analysis, stand_in(tmp_path, "100f"), expect)
    assert unitbench.retries(tmp_path / analysis) == 0


def test_transient_end_outside_the_rails_fails(tmp_path, monkeypatch):
    with_bad_node(monkeypatch, lambda ramp: ramp is None)
    with pytest.raises(state.RailError, match="farthest bad at 3.9 V"):
        unitbench.run(tmp_path / "step", "current_step", stand_in(tmp_path, "100f"), tstop=2e-6, tstep=20e-9)


def test_transient_that_cannot_finish_stops_on_its_point_limit(tmp_path):
    # a 1 GHz source into an RC inside the stand-in needs far more time points than the limit allows
    netlist = stand_in(tmp_path, "100f")
    netlist.write_text(netlist.read_text().replace(
        f".ends {unit.NAME}", f"VFAST fast VSS sin(0 0.1 1g)\nRFAST fast slow 1k\nCFAST slow VSS 1p\n.ends {unit.NAME}"))
    with pytest.raises(unitbench.PointLimit, match="on its limit of 200 time points"):
        unitbench.run(tmp_path / "step", "current_step", netlist, tstop=2e-6, tstep=20e-9)


def test_start_that_does_not_finish_fails_on_the_hang_guard_without_a_retry(tmp_path):
    from aucgmc import ngspice
    with pytest.raises(ngspice.SimulationError, match="hang guard"):
        unitbench.run(tmp_path / "raw", "raw", stand_in(tmp_path, "100f"), ["iout"], timeout=0.05)
    assert unitbench.retries(tmp_path / "raw") == 0


def test_point_limit_check_just_short_of_the_end():
    unitbench._finished({"tend": 150e-6}, 150e-6, 0.2e-6, "case")
    with pytest.raises(unitbench.PointLimit, match="limit of 1500 time points"):
        unitbench._finished({"tend": 149.9e-6}, 150e-6, 0.2e-6, "case")


def test_retries_without_a_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no record"):
        unitbench.retries(tmp_path)

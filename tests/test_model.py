import json

import numpy as np
import pytest
from scipy import optimize

from meas import MeasureError, model, modelfit


@pytest.fixture
def params(cases):
    return json.loads((cases / "model_params.json").read_text())


@pytest.mark.parametrize("order", [("150", "500"), ("500", "150")])
def test_amplitude_match_takes_the_worse_range(order):
    model_amps = {"150": 0.1545, "500": 0.4900}
    loop_amps = {"150": 0.1500, "500": 0.5000}
    worst, matches = model.amplitude_match({label: model_amps[label] for label in order},
                                           {label: loop_amps[label] for label in order[::-1]})
    assert matches["150"] == pytest.approx(3.0)
    assert matches["500"] == pytest.approx(-2.0)
    assert worst == pytest.approx(3.0)


def test_amplitude_match_fails_on_missing_ranges():
    with pytest.raises(MeasureError, match="ranges"):
        model.amplitude_match({"150": 0.15}, {"150": 0.15, "500": 0.5})
    with pytest.raises(MeasureError, match="transistor amplitude"):
        model.amplitude_match({"150": 0.15}, {"150": 0.0})


def test_measure_loop_reads_the_settled_drive(time_grid, write_table):
    t = time_grid(60e-6, 2e-9)
    frequency = 1e6 * (1 - 1300e-6)
    drive = 1.29 + 0.152 * np.minimum(t / 10e-6, 1) * np.sin(2 * np.pi * frequency * t)
    path = write_table("loop.dat", "time", t, {"v(drive)": drive, "v(xdut.vctrl)": 1.16 + 0 * t,
                                               "i(vsup)": -2.6e-4 + 0 * t})
    result = model.measure_loop(path, ring_hz=1e6)
    assert result["amp"] == pytest.approx(0.152, rel=1e-3)
    assert result["drift_pct"] == pytest.approx(0, abs=0.05)
    assert result["vctrl"] == pytest.approx(1.16)
    assert result["pull_ppm"] == pytest.approx(-1300, abs=5)


def test_measure_loop_fails_on_a_short_or_missing_run(time_grid, write_table, tmp_path):
    t = time_grid(30e-6, 2e-9)
    path = write_table("loop.dat", "time", t, {"v(drive)": 1.29 + 0.15 * np.sin(2 * np.pi * 1e6 * t),
                                               "v(xdut.vctrl)": 1.16 + 0 * t})
    with pytest.raises(MeasureError, match="cycles"):
        model.measure_loop(path, ring_hz=1e6)
    with pytest.raises(MeasureError, match="no such file"):
        model.measure_loop(tmp_path / "none.dat", ring_hz=1e6)


def test_model_line_needs_every_parameter(params):
    line = model.model_line("env0", params, 2000, 40e3, 1)
    assert line.startswith(".model env0 crovane_envelope q=2000 rm=40000 fs=1001160 range=1")
    del params["cint"]
    with pytest.raises(MeasureError, match="cint"):
        model.model_line("env0", params, 2000, 40e3, 1)


def test_the_bench_needs_signoff(call, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, err = call(model)
    assert code == 1 and not figures
    assert "SIGNOFF_DIR" in err


def test_a_failed_ngspice_run_fails(tmp_path):
    bench = model.Bench(tmp_path)
    deck = bench.deck("broken", None, body="* broken deck\nx1 a b no_such_cell\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        bench.run(deck)


def equilibrium(params, label, vctrl):
    """Amplitude that holds VCTRL still, by hand from the integrator's currents and the detector."""
    slope, itail, rz = params["vslope"], params["itail"], params["rz"]
    z = optimize.brentq(lambda z: (vctrl - z) / rz - params["ilimit"] * np.exp((z - params["zhigh"]) / slope),
                        vctrl - 0.5, vctrl)
    current = itail * np.exp((vctrl - params["vhigh"]) / slope) + (vctrl - z) / rz
    hold_repl = params[f"vos_{label}"] - itail / params[f"gm_{label}"] * np.arctanh(current / itail)
    zero, gradient, curv = (params[f"det_{key}_{label}"] for key in ("zero", "slope", "curv"))
    offset = optimize.brentq(lambda x: gradient * x + curv * x * x - hold_repl, -0.2 * zero, 0.2 * zero)
    return zero + offset


def test_compiled_model_settles_where_the_equations_say(params, tmp_path):
    bench = model.Bench(tmp_path)
    osdi = model.compile_model(tmp_path)
    cases = [(200, 40e3, 0), (200, 40e3, 1), (400, 80e3, 0)]
    t, runs = model.run_envelope(bench, osdi, params, cases, 6e-3)
    for (q, rm, value), trace in zip(cases, runs):
        label = model.RANGES[value][1]
        amplitude = modelfit.settled_value(t, trace["amp"])
        vctrl = modelfit.settled_value(t, trace["vctrl"])
        assert vctrl == pytest.approx(modelfit.balance(params, rm, (0.2, 1.95), amplitude), abs=2e-4)
        assert amplitude == pytest.approx(equilibrium(params, label, vctrl), rel=2e-3)
        assert trace["pull"][-1] == pytest.approx(modelfit.pull_ppm(params, vctrl, q, rm), rel=2e-3)


def test_compiled_model_grows_on_the_envelope_time_constant(params, tmp_path):
    bench = model.Bench(tmp_path)
    osdi = model.compile_model(tmp_path)
    t, runs = model.run_envelope(bench, osdi, params, [(200, 40e3, 0), (400, 40e3, 0)], 1e-3)
    # VCTRL starts at its clamp, so the early growth rate is (G - 1) w0 (Rm + Rload) / (2 Q Rm)
    gain = modelfit.loop_gain(params, params["vhigh"], 40e3).real
    early = (t > 5e-6) & (t < 40e-6)
    for q, trace in zip((200, 400), runs):
        rate = np.polyfit(t[early], np.log(trace["amp"][early]), 1)[0]
        expected = (gain - 1) * 2 * np.pi * modelfit.FS * (40e3 + params["rload"]) / (2 * q * 40e3)
        assert rate == pytest.approx(expected, rel=0.03)


def test_grid_table_says_it_is_generated(params):
    rows = [{"q": 200, "rm": 40e3, "range": "150", "start_gain": 1.8, "settle": 2.6e-4, "amp": 0.154, "pull": -1210},
            {"q": 200, "rm": 120e3, "range": "150", "start_gain": 0.9,
             "note": "does not start, loop gain below 1 with the triode off"}]
    text = model.grid_table(rows, params, [("amp_match_pct", 1.7)], "tt", "bench run")
    assert text.splitlines()[0].startswith("Generated by make model-grid")
    assert "| 200 | 40 | 150 | 1.8 | 260 | 154 | -1210 |  |" in text
    rows[0]["settle"] = 2.283e-2
    assert "| 22,830 |" in model.grid_table(rows, params, [], "tt", "bench run")
    assert "does not start" in text

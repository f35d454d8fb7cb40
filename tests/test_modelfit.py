import numpy as np
import pytest

from meas import MeasureError, modelfit

VCTRL = np.array([0.20, 0.40, 0.60, 0.80, 0.95, 1.05, 1.15, 1.25, 1.35, 1.45, 1.60, 1.75, 1.95])
TRUE = {"rppd": 52e3, "ktri": 4.1e-4, "vedge": 1.36, "vsmooth": 0.045, "ceff": 3.6e-12, "phi0": -0.25}
LOOP = {**TRUE, "ad0": 5.05, "rload": 10.4e3, "yft_re": -4e-8, "yft_im": 2.1e-6, "comp": 0.0, "comp_span": 0.6,
        "amax": 1.3}
FREQUENCY = modelfit.FS * np.array([0.999, 1.0, 1.001])


def resonator_loop(params, vctrl, load, rm=modelfit.RM_BENCH, rin=800.0):
    """Loop gain at the driver input, three frequencies about fs, by the equations that split_feedthrough inverts."""
    gain = params["ad0"] * modelfit.transimpedance(params, vctrl)[:, None]
    motional = modelfit.motional_impedance(FREQUENCY, rm)
    feedthrough = complex(params["yft_re"], params["yft_im"])
    return gain * (1 + feedthrough * (motional + rin)) / (motional + load)


def test_transimpedance_fit_recovers_its_parameters():
    fitted, error = modelfit.fit_transimpedance(VCTRL, modelfit.transimpedance(TRUE, VCTRL))
    assert error < 1e-6
    for key, value in TRUE.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3, abs=1e-4)


def test_transimpedance_fit_follows_a_doubled_rppd():
    doubled = {**TRUE, "rppd": 2 * TRUE["rppd"]}
    fitted, _ = modelfit.fit_transimpedance(VCTRL, modelfit.transimpedance(doubled, VCTRL))
    assert fitted["rppd"] == pytest.approx(2 * TRUE["rppd"], rel=1e-3)


def test_transimpedance_fit_fails_on_a_shape_it_cannot_take():
    z = modelfit.transimpedance(TRUE, VCTRL) * (1 + 0.4 * np.sin(8 * VCTRL))
    with pytest.raises(MeasureError, match="misses"):
        modelfit.fit_transimpedance(VCTRL, z)


def test_transimpedance_fit_fails_on_a_flipped_sign():
    with pytest.raises(MeasureError, match="negative real part"):
        modelfit.fit_transimpedance(VCTRL, -modelfit.transimpedance(TRUE, VCTRL))


def test_series_load_from_the_phase_across_fs():
    feedthrough = complex(LOOP["yft_re"], LOOP["yft_im"])
    for load in (10.4e3, 20.8e3):
        total = resonator_loop(LOOP, VCTRL, load)
        assert modelfit.series_load(total, FREQUENCY, feedthrough=feedthrough, rin=800.0) == \
            pytest.approx(load, rel=1e-4)
    # without the feedthrough the estimate is a few percent off
    assert modelfit.series_load(resonator_loop(LOOP, VCTRL, 10.4e3), FREQUENCY) == pytest.approx(10.4e3, rel=0.06)


def test_series_load_fails_without_a_resonator():
    flat = np.ones((len(VCTRL), 3), dtype=complex)
    with pytest.raises(MeasureError, match="does not fall"):
        modelfit.series_load(flat, FREQUENCY)


def test_split_feedthrough_recovers_z_and_yft():
    rin, rout = 800.0, 9.6e3
    load = rin + rout
    total = resonator_loop(LOOP, VCTRL, load, rin=rin)[:, 1]
    loaded = LOOP["ad0"] * (modelfit.RM_BENCH + rin) / (modelfit.RM_BENCH + load)
    driver = np.full(len(VCTRL), -loaded + 0j)
    index = int(np.argmin(np.abs(VCTRL - 1.15)))
    feedthrough = LOOP["ad0"] * modelfit.transimpedance(LOOP, VCTRL[index]) * complex(LOOP["yft_re"], LOOP["yft_im"])
    z, params = modelfit.split_feedthrough(VCTRL, total, driver, feedthrough, -LOOP["ad0"], 1.15, load,
                                           frequency=FREQUENCY[1])
    assert np.allclose(z, modelfit.transimpedance(LOOP, VCTRL), rtol=1e-9)
    assert params["ad0"] == pytest.approx(LOOP["ad0"])
    assert params["rout"] == pytest.approx(rout, rel=1e-9)
    assert params["yft_im"] == pytest.approx(LOOP["yft_im"], rel=1e-9)
    assert params["yft_re"] == pytest.approx(LOOP["yft_re"], rel=1e-6)


def test_split_feedthrough_needs_the_reference_point():
    total = resonator_loop(LOOP, VCTRL, 1e4)[:, 1]
    with pytest.raises(MeasureError, match="no loop-gain table"):
        modelfit.split_feedthrough(VCTRL, total, np.full(len(VCTRL), 4.0), 0.1j, 5.0, 1.17, 1e4)
    with pytest.raises(MeasureError, match="not above"):
        modelfit.split_feedthrough(VCTRL, total, np.full(len(VCTRL), 4.0), 0.1j, 3.0, 1.15, 1e4)


def test_balance_and_pull():
    params = {**LOOP, "comp": 0.0}
    vbal = modelfit.balance(params, 40e3, (0.2, 1.95))
    gain = modelfit.loop_gain(params, vbal, 40e3)
    assert gain.real == pytest.approx(1, abs=1e-6)
    # the loaded pull, by hand from the phase at balance
    expected = 1e6 * np.tan(np.angle(gain)) * (40e3 + 10.4e3) / (2 * 2000 * 40e3)
    assert modelfit.pull_ppm(params, vbal, 2000, 40e3) == pytest.approx(expected, rel=1e-9)
    assert modelfit.pull_ppm(params, vbal, 200, 40e3) == pytest.approx(10 * expected, rel=1e-9)
    # more Rm needs more Rf, so VCTRL rises
    assert modelfit.balance(params, 60e3, (0.2, 1.95)) > vbal


def test_balance_fails_where_the_loop_cannot_start():
    with pytest.raises(MeasureError, match="does not start"):
        modelfit.balance(LOOP, 400e3, (0.2, 1.95))
    with pytest.raises(MeasureError, match="cannot hold"):
        modelfit.balance({**LOOP, "rload": 0.0}, 1e3, (0.2, 1.95))


def test_vctrl_capacitance(write_table):
    frequency = np.logspace(np.log10(3e3), np.log10(3e4), 11)
    paths = []
    for millivolts, capacitance in ((600, 2.0e-12), (1150, 2.3e-12)):
        h = 1 / (1 + 2j * np.pi * frequency * 6e6 * capacitance)
        paths.append(write_table(f"model_ctl_{millivolts}.dat", "frequency", frequency, {"hctl": h}))
    volts, loads = modelfit.vctrl_capacitance(paths[::-1])
    assert list(volts) == [0.6, 1.15]
    assert loads == pytest.approx([2.0e-12, 2.3e-12], rel=1e-9)


def test_read_oscillator_orders_by_vctrl_and_needs_enough_points(write_table):
    paths = []
    for v in VCTRL[::-1]:
        tosc = resonator_loop(LOOP, np.array([v]), 1e4)[0]
        paths.append(write_table(f"model_osc_{round(1000 * v)}.dat", "frequency", FREQUENCY,
                                 {"tosc": tosc, "ad": np.full(3, -4.1 + 0.3j)}))
    vctrl, total, driver, frequency = modelfit.read_oscillator(paths)
    assert list(vctrl) == list(VCTRL)
    assert total.shape == (len(VCTRL), 3)
    assert driver[0] == pytest.approx(-4.1 + 0.3j)
    with pytest.raises(MeasureError, match="at least 8"):
        modelfit.read_oscillator(paths[:5])


def test_read_oscillator_fails_on_a_name_without_vctrl(write_table):
    path = write_table("model_osc.dat", "frequency", FREQUENCY, {"tosc": np.ones(3) + 0j, "ad": np.ones(3) + 0j})
    with pytest.raises(MeasureError, match="no VCTRL"):
        modelfit.read_oscillator([path])


def test_read_loop_fails_on_a_real_column(write_table):
    path = write_table("model_ft_1150.dat", "frequency", FREQUENCY, {"tosc": np.ones(3), "ad": np.ones(3) + 0j})
    with pytest.raises(MeasureError, match="single column"):
        modelfit.read_loop(path)


def test_read_loop_fails_on_garbled_files(cases):
    for name in ("garbled.txt", "empty.txt", "missing.txt"):
        with pytest.raises(MeasureError):
            modelfit.read_loop(cases / name)


# detector

def test_detector_fit_known_quadratic():
    amplitude = np.array([0.132, 0.146, 0.161, 0.175])
    hold_repl = 0.63 * (amplitude - 0.1568) - 0.12 * (amplitude - 0.1568) ** 2
    fit, error = modelfit.fit_detector(amplitude, hold_repl, 0.15)
    assert error < 1e-9
    assert fit["zero"] == pytest.approx(0.1568, abs=1e-9)
    assert fit["slope"] == pytest.approx(0.63, rel=1e-6)
    assert fit["curv"] == pytest.approx(-0.12, rel=1e-6)
    assert (fit["low"], fit["high"]) == (0.132, 0.175)


def test_detector_fit_follows_a_doubled_slope():
    amplitude = np.array([0.132, 0.146, 0.161, 0.175])
    fit, _ = modelfit.fit_detector(amplitude, 1.26 * (amplitude - 0.1568), 0.15)
    assert fit["slope"] == pytest.approx(1.26, rel=1e-6)


def test_detector_fit_fails_without_a_zero_and_on_a_falling_transfer():
    amplitude = np.array([0.132, 0.146, 0.161, 0.175])
    with pytest.raises(MeasureError, match="does not cross zero"):
        modelfit.fit_detector(amplitude, 0.6 * (amplitude - 0.20), 0.15)
    with pytest.raises(MeasureError, match="falls"):
        modelfit.fit_detector(amplitude, -0.6 * (amplitude - 0.1568), 0.15)


def test_detector_fit_fails_on_bad_points():
    amplitude = np.array([0.132, 0.146, 0.161, 0.175])
    with pytest.raises(MeasureError, match="do not rise"):
        modelfit.fit_detector(amplitude[::-1], 0.6 * (amplitude[::-1] - 0.1568), 0.15)
    with pytest.raises(MeasureError, match="not all numbers"):
        modelfit.fit_detector(amplitude, [0.0, np.nan, 0.0, 0.01], 0.15)
    with pytest.raises(MeasureError, match="at least 4"):
        modelfit.fit_detector(amplitude[:3], [0.0, 0.0, 0.0], 0.15)
    with pytest.raises(MeasureError, match="misses"):
        modelfit.fit_detector(amplitude, [-0.02, 0.02, -0.02, 0.02], 0.15)


def test_plateaus_read_each_level(time_grid):
    t = time_grid(105e-6, 2e-9)
    level = np.where(t < 30e-6, 0.12, np.where(t < 55e-6, 0.13, np.where(t < 80e-6, 0.14, 0.15)))
    x = 2 * np.pi * modelfit.FS * t
    # DRIVE starts at 1.292 V (its cosine term included) and its mean is 3 mV lower after 30 us
    mean = 1.29 - 0.003 * (t > 30e-6)
    columns = {"v(tone)": level * np.sin(x), "v(drive)": mean + 1.1 * level * np.sin(x) + 0.002 * np.cos(2 * x),
               "v(hold)": 1.0 + 0.6 * level + 1e-3 * t / 1e-6, "v(repl)": 1.09 + 0 * t}
    rows = modelfit.plateaus(t, columns, (30e-6, 55e-6, 80e-6, 105e-6))
    assert [row["tone"] for row in rows] == pytest.approx([0.12, 0.13, 0.14, 0.15], rel=1e-3)
    assert [row["amplitude"] for row in rows] == pytest.approx([0.132, 0.143, 0.154, 0.165], rel=1e-3)
    # HOLD ramps at 1 mV/us, so the last 5 cycles read 5 mV above the 5 before
    assert rows[0]["drift"] == pytest.approx(5e-3 / 1.00116, rel=1e-3)
    assert rows[1]["shift"] == pytest.approx(-0.005, abs=1e-6)
    assert rows[1]["hold_repl"] == pytest.approx(1.0 + 0.6 * 0.13 + 1e-3 * (55 - 2.5 / 1.00116) - 1.09 + 0.005,
                                                 abs=1e-5)
    assert rows[3]["hd2"] == pytest.approx(0.002 / 0.165, rel=1e-3)


def test_plateaus_fail_outside_the_data(time_grid):
    t = time_grid(60e-6, 2e-9)
    columns = {name: np.sin(2 * np.pi * 1e6 * t) for name in ("v(tone)", "v(drive)", "v(hold)", "v(repl)")}
    with pytest.raises(MeasureError, match="not inside"):
        modelfit.plateaus(t, columns, (30e-6, 80e-6))


def test_compression_fit():
    amplitude = np.array([0.13, 0.15, 0.17, 0.45, 0.5, 0.57])
    b0, comp = modelfit.fit_compression(amplitude, 1.02 * (1 - 0.3 * amplitude ** 2))
    assert b0 == pytest.approx(1.02)
    assert comp == pytest.approx(0.3)


# integrator

INTEGRATOR_LOG = """Circuit: * crovane model fit
iout = -5.331290964e-10
edge = 1.4050016565e+00
iout2 = -2.377431585e-09
gm = 3.9825261231e-07
isource = 4.0687675451e-08
isink = -4.169975476e-08
hz = 4.0582214175e+00
hzout = 2.7955068231e+00
vhigh = 1.4773731931e+00
zhigh = 1.3201935045e+00
vlow = 7.6981893636e-08
zlow = 7.6981916160e-08
iout = -5.204725539e-10
edge = 1.4050016565e+00
iout2 = -2.362110507e-09
gm = 1.1557000090e-07
isource = 4.0520253819e-08
isink = -4.149902644e-08
hz = 1.1783248507e+00
hzout = 8.1169221014e-01
vhigh = 1.4773731931e+00
zhigh = 1.3201935045e+00
vlow = 7.6981893636e-08
zlow = 7.6981916160e-08
"""


def test_integrator_fit_known_values():
    params = modelfit.fit_integrator(modelfit.integrator_ranges(INTEGRATOR_LOG), vbal=1.16)
    assert params["gm_150"] == pytest.approx(3.9825e-7, rel=1e-4)
    assert params["gm_500"] == pytest.approx(1.1557e-7, rel=1e-4)
    assert params["cint"] == pytest.approx(3.9825261231e-7 / (2 * np.pi * 1e3 * 4.0582214175), rel=1e-9)
    assert params["rz"] == pytest.approx(2.7955068231 / 3.9825261231e-7, rel=1e-9)
    assert params["itail"] == pytest.approx((4.0688e-8 + 4.1700e-8 + 4.0520e-8 + 4.1499e-8) / 4, rel=1e-3)
    assert params["ilimit"] == pytest.approx((1.47737 - 1.32019) / params["rz"], rel=1e-4)

    # the slope reproduces the step, and the offset is what is left at balance
    slope = params["vslope"]
    step = modelfit.leakage(params, 1.24, slope) - modelfit.leakage(params, 1.16, slope)
    assert step == pytest.approx(2.377431585e-09 - 5.331290964e-10, rel=1e-6)
    assert 0.02 < slope < 0.05
    leakage = params["itail"] * np.exp((1.16 - 1.4773731931) / slope) + params["ilimit"] * np.exp(
        (1.16 - 1.3201935045) / slope)
    assert params["vos_150"] == pytest.approx((-5.331290964e-10 + leakage) / 3.9825261231e-7, rel=1e-9)
    assert params["vos_500"] < params["vos_150"] < 0


def test_integrator_fit_fails_without_a_leakage_step():
    flat = INTEGRATOR_LOG.replace("iout2 = -2.377431585e-09", "iout2 = -5.0e-10")
    with pytest.raises(MeasureError, match="does not fall"):
        modelfit.fit_integrator(modelfit.integrator_ranges(flat), vbal=1.16)


def test_integrator_fit_fails_on_swapped_currents():
    swapped = INTEGRATOR_LOG.replace("isource = 4.0", "isource = -4.0").replace("isink = -4.1", "isink = 4.1")
    with pytest.raises(MeasureError, match="sign"):
        modelfit.fit_integrator(modelfit.integrator_ranges(swapped), vbal=1.16)


def test_integrator_log_missing_or_garbled():
    with pytest.raises(MeasureError, match="no hzout"):
        modelfit.integrator_ranges(INTEGRATOR_LOG.replace("hzout = 8.1169221014e-01\n", ""))
    with pytest.raises(MeasureError, match="sets of values"):
        modelfit.integrator_ranges(INTEGRATOR_LOG.split("iout = -5.2")[0])
    with pytest.raises(MeasureError, match="not a number"):
        modelfit.integrator_ranges(INTEGRATOR_LOG.replace("gm = 1.1557000090e-07", "gm = 1.15#7e-07"))


# envelope figures

def test_settle_time_of_an_envelope():
    t = np.linspace(0, 1e-3, 10001)
    amplitude = 0.15 * (1 - np.exp(-t / 100e-6))
    # 10% of 150 mV is reached at t = tau ln 10
    assert modelfit.settle_time(t, amplitude, 0.15) == pytest.approx(100e-6 * np.log(10), abs=2e-7)
    assert modelfit.settle_time(t, 0.5 * amplitude, 0.15) is None


def test_settled_value_fails_while_moving():
    t = np.linspace(0, 1e-3, 1001)
    assert modelfit.settled_value(t, 0.15 + 0 * t) == pytest.approx(0.15)
    with pytest.raises(MeasureError, match="still moving"):
        modelfit.settled_value(t, 0.15 * (1 + t / 1e-3))


def test_compression_holds_beyond_its_span_and_clips():
    params = {"comp": -0.1, "comp_span": 0.6, "amax": 1.3}
    assert modelfit.compression(params, 0.5) == pytest.approx(1.025 / (1 + (0.5 / 1.3) ** 4) ** 0.25)
    assert modelfit.compression(params, 2.0) == pytest.approx(1.036 / (1 + (2.0 / 1.3) ** 4) ** 0.25)
    # well past amax the gain goes as amax / A, so the envelope cannot run away
    assert modelfit.compression(params, 13.0) * 13.0 == pytest.approx(1.036 * 1.3, rel=1e-3)

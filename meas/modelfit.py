"""Block figures for the envelope model, and the fits that turn them into its parameters."""

import re
from pathlib import Path

import numpy as np
from scipy import optimize

from meas import MeasureError, wave

RM_BENCH = 40e3
LM_BENCH = 1.27
CM_BENCH = 19.9e-15
FS = 1.00116e6
CTL_RESISTANCE = 6e6
LOOP_FIT_TOLERANCE = 0.10
DETECTOR_FIT_TOLERANCE = 0.01
LIFT = 0.08


# Loop gain, the same equations as model/crovane.va

def softplus(x):
    return np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def feedback_resistance(params, vctrl):
    """rppd in parallel with the triode, whose conductance is a softplus about its turn-on edge."""
    x = (params["vedge"] - np.asarray(vctrl, dtype=float)) / params["vsmooth"]
    conductance = params["ktri"] * params["vsmooth"] * softplus(x)
    return params["rppd"] / (1 + params["rppd"] * conductance)


def transimpedance(params, vctrl, fs=FS):
    """Rf / (1 + j w Rf Ceff) after the fixed lag phi0."""
    rf = feedback_resistance(params, vctrl)
    return rf / (1 + 2j * np.pi * fs * rf * params["ceff"]) * np.exp(1j * params["phi0"])


def loop_gain(params, vctrl, rm, fs=FS):
    """Complex loop gain that the motional branch sees, H / (Rm + Rload) with H = P / (1 - P Yft)."""
    gain = params["ad0"] * transimpedance(params, vctrl, fs)
    feedthrough = complex(params["yft_re"], params["yft_im"])
    return gain / (1 - gain * feedthrough) / (rm + params["rload"])


def clipping(params, amplitude):
    """Gain factor of the driver clipping at ground, amax below DRIVE's DC."""
    return (1 + (np.asarray(amplitude, dtype=float) / params["amax"]) ** 4) ** -0.25


def compression(params, amplitude):
    """Large-signal gain factor: the fitted compression, held beyond its span, and the clipping."""
    held = np.minimum(np.asarray(amplitude, dtype=float), params["comp_span"])
    return (1 - params["comp"] * held ** 2) * clipping(params, amplitude)


def balance(params, rm, span, amplitude=0.0, fs=FS):
    """VCTRL at which the in-phase loop gain is 1, within span (low, high)."""
    low, high = span

    def excess(v):
        return loop_gain(params, v, rm, fs).real * compression(params, amplitude) - 1

    if excess(high) < 0:
        raise MeasureError(f"the in-phase loop gain is {excess(high) + 1:.3g} at VCTRL {high:.3g} V "
                           f"(the top of its range), below 1, so the loop does not start at Rm {rm:.4g} Ohm")
    if excess(low) > 0:
        raise MeasureError(f"the in-phase loop gain is {excess(low) + 1:.3g} at VCTRL {low:.3g} V, "
                           f"above 1, so the amplitude loop cannot hold Rm {rm:.4g} Ohm")
    return optimize.brentq(excess, low, high, xtol=1e-6)


def pull_ppm(params, vctrl, q, rm, fs=FS):
    """Frequency pull from series resonance, tan(loop phase) / 2Q loaded by Rload."""
    gain = loop_gain(params, vctrl, rm, fs)
    return 1e6 * gain.imag / gain.real * (rm + params["rload"]) / (2 * q * rm)


# Loop-gain fit

def read_loop(path, names=("tosc", "ad")):
    """Frequencies and complex columns of one loop-gain table, three points about fs."""
    frequency, columns = wave.read(path, list(names))
    if len(frequency) != 3:
        raise MeasureError(f"{path}: {len(frequency)} frequencies, the three about fs are needed")
    for name in names:
        if not np.iscomplexobj(columns[name]):
            raise MeasureError(f"{path}: {name!r} is a single column, a complex vector is needed")
    return frequency, columns


def read_oscillator(paths):
    """VCTRL, loop gain at the three frequencies and driver gain at the middle one, by table."""
    rows = []
    for path in paths:
        digits = re.findall(r"\d+", Path(path).name)
        if not digits:
            raise MeasureError(f"{path}: no VCTRL in the name (expected millivolts, as in model_osc_1150.dat)")
        frequency, columns = read_loop(path)
        rows.append((int(digits[-1]) / 1000, columns["tosc"], columns["ad"][1]))
    if len(rows) < 8:
        raise MeasureError(f"{len(rows)} VCTRL points, at least 8 are needed for the loop-gain fit")
    rows.sort(key=lambda row: row[0])
    vctrl = np.array([row[0] for row in rows])
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("two loop-gain tables give the same VCTRL")
    return vctrl, np.array([row[1] for row in rows]), np.array([row[2] for row in rows]), frequency


def motional_impedance(frequency, rm=RM_BENCH, lm=LM_BENCH, cm=CM_BENCH):
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return rm + 1j * (w * lm - 1 / (w * cm))


def series_load(total, frequency, rm=RM_BENCH, feedthrough=0j, rin=0.0):
    """Resistance in series with the motional branch, from the loop phase across fs.

    The loop gain goes as (1 + Yft (Zm + Rin)) / (Zm + Rload), so its turn from the
    lowest to the highest of the three frequencies fixes Rload once Yft is known.
    """
    low, high = motional_impedance(frequency[[0, 2]], rm)
    turns = np.angle(total[:, 2] / total[:, 0])
    if np.any(turns >= 0):
        raise MeasureError("the loop phase does not fall across fs, so no resonator is seen")

    def turn(load):
        return np.angle((1 + feedthrough * (high + rin)) / (high + load)
                        / ((1 + feedthrough * (low + rin)) / (low + load)))

    span = (-0.5 * rm, 5 * rm)
    loads = []
    for measured in turns:
        if not (turn(span[0]) - measured) * (turn(span[1]) - measured) < 0:
            raise MeasureError(f"a loop phase turn of {np.degrees(measured):.3g} deg across fs fits no series "
                               f"load from {span[0]:.3g} to {span[1]:.3g} Ohm")
        loads.append(optimize.brentq(lambda load: turn(load) - measured, *span, xtol=1e-3))
    loads = np.array(loads)
    load = float(np.median(loads))
    if load < 0 or np.ptp(loads) > 0.1 * rm:
        raise MeasureError(f"the series load from the loop phase runs from {loads.min():.4g} to "
                           f"{loads.max():.4g} Ohm over VCTRL")
    return load


def split_feedthrough(vctrl, total, driver, feedthrough, driver_unloaded, reference, load, rm=RM_BENCH,
                      frequency=FS):
    """Transimpedance Z over VCTRL, the C0 residual Yft and the driver's A0 and Rout.

    The reference run removes the motional branch at one VCTRL, which leaves the
    feedthrough through C0 and its cancellation, T_ft = A0 Z Yft, with the driver
    unloaded. With the branch in place, T = A0 Z (1 + Yft (Zm + Rin)) / (Zm + Rload),
    where Zm is the bench resonator's own impedance at the frequency given.
    """
    index = int(np.argmin(np.abs(vctrl - reference)))
    if abs(vctrl[index] - reference) > 1e-6:
        raise MeasureError(f"no loop-gain table at the feedthrough run's VCTRL of {reference:.4g} V")
    loaded = np.abs(driver)
    if np.ptp(loaded) > 0.05 * loaded.mean():
        raise MeasureError(f"the driver gain moves from {loaded.min():.4g} to {loaded.max():.4g} over VCTRL")
    ad_loaded, ad0 = loaded.mean(), abs(driver_unloaded)
    if ad0 <= ad_loaded:
        raise MeasureError(f"the unloaded driver gain {ad0:.4g} is not above the loaded {ad_loaded:.4g}")
    # A_loaded / A0 = (Rm + Rin) / (Rm + Rload) with Rload = Rin + Rout
    rout = (rm + load) * (1 - ad_loaded / ad0)
    motional = motional_impedance(frequency, rm)
    sense = motional + max(load - rout, 0.0)

    gain = total[index] * (motional + load) - feedthrough * sense
    admittance = feedthrough / gain
    return total * (motional + load) / (1 + admittance * sense) / ad0, {
        "ad0": ad0, "rout": rout, "rload": load, "yft_re": admittance.real, "yft_im": admittance.imag}


def fit_transimpedance(vctrl, z, fs=FS):
    """rppd, triode and lag parameters from the complex transimpedance over VCTRL."""
    vctrl = np.asarray(vctrl, dtype=float)
    z = np.asarray(z, dtype=complex)
    if len(vctrl) != len(z) or len(vctrl) < 8:
        raise MeasureError("the transimpedance fit needs at least 8 VCTRL points")
    if np.any(z.real <= 0):
        raise MeasureError("the transimpedance has a negative real part, so the loop-gain signs are wrong")
    w = 2 * np.pi * fs

    # starting values: the lag at the low end, rppd and Ceff at the high end
    phi0 = np.angle(z[0]) + np.arctan(w * abs(z[0]) * 3e-12)
    lag = np.clip(phi0 - np.angle(z[-1]), 0.05, 1.4)
    rppd = abs(z[-1]) / np.cos(lag)
    ceff = np.tan(lag) / (w * rppd)
    low = 1 / abs(z[0]) - 1 / rppd
    if low <= 0:
        raise MeasureError("the transimpedance does not fall with VCTRL, so the triode is not seen")
    middle = np.interp(0.5 * (np.log(abs(z[0])) + np.log(abs(z[-1]))), np.log(np.abs(z)), vctrl)
    start = np.array([np.log(rppd), np.log(low / (vctrl.max() - vctrl.min())), middle + 0.1,
                      np.log(0.05), np.log(ceff), phi0])

    def unpack(x):
        return {"rppd": np.exp(x[0]), "ktri": np.exp(x[1]), "vedge": x[2], "vsmooth": np.exp(x[3]),
                "ceff": np.exp(x[4]), "phi0": x[5]}

    def residuals(x):
        ratio = np.log(transimpedance(unpack(x), vctrl, fs) / z)
        return np.concatenate((ratio.real, ratio.imag))

    result = optimize.least_squares(residuals, start, method="lm", max_nfev=4000)
    if not result.success:
        raise MeasureError(f"the transimpedance fit did not converge ({result.message})")
    params = unpack(result.x)
    error = np.max(np.abs(residuals(result.x)))
    if error > LOOP_FIT_TOLERANCE:
        raise MeasureError(f"the transimpedance fit misses by {100 * error:.3g}% (or that many cradians), "
                           f"more than {100 * LOOP_FIT_TOLERANCE:.0f}")
    return params, error


def vctrl_capacitance(paths, resistance=CTL_RESISTANCE, band=(3e3, 30e3)):
    """VCTRL's load from H = 1 / (1 + j w R C), by the VCTRL of each model_ctl_NNNN.dat table."""
    points = []
    for path in paths:
        digits = re.findall(r"\d+", str(path).rsplit("/", 1)[-1])
        if not digits:
            raise MeasureError(f"{path}: no VCTRL in the name")
        frequency, columns = wave.read(path, ["hctl"])
        h = columns["hctl"]
        if not np.iscomplexobj(h):
            raise MeasureError(f"{path}: 'hctl' is a single column, a complex vector is needed")
        inside = (frequency >= band[0]) & (frequency <= band[1])
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{path}: fewer than 2 points from {band[0]:.3g} to {band[1]:.3g} Hz")
        capacitance = (1 / h[inside]).imag / (2 * np.pi * frequency[inside] * resistance)
        if np.any(capacitance <= 0):
            raise MeasureError(f"{path}: VCTRL's load is not capacitive")
        points.append((int(digits[-1]) / 1000, float(np.median(capacitance))))
    if not points:
        raise MeasureError("no VCTRL load tables")
    points.sort()
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


# Detector and driver, from the stepped-tone run

def plateaus(t, columns, ends, fs=FS, cycles=5):
    """Drive fundamental, tone, HOLD - REPL, its drift and DRIVE's HD2 at the end of each plateau.

    The driver's distortion moves DRIVE's mean, and the servo takes longer than the
    run to pull it back, while HOLD follows it one for one. So HOLD - REPL is taken
    back by DRIVE's mean against its operating point, where the run starts.
    """
    period = 1 / fs
    rest = columns["v(drive)"][0]
    rows = []
    for end in ends:
        start = end - cycles * period
        if start - cycles * period < t[0] or end > t[-1] + 1e-12:
            raise MeasureError(f"the plateau ending at {end * 1e6:.4g} us is not inside the data")
        drive = wave.fourier(t, columns["v(drive)"], start, end, cycles, 2)
        tone = wave.fourier(t, columns["v(tone)"], start, end, cycles, 1)
        if tone[1] <= 0 or drive[1] <= 0:
            raise MeasureError(f"no tone or no drive at the plateau ending at {end * 1e6:.4g} us")
        difference = columns["v(hold)"] - columns["v(repl)"] - columns["v(drive)"] + rest
        last = wave.mean_between(t, difference, start, end)
        before = wave.mean_between(t, difference, start - cycles * period, start)
        rows.append({"amplitude": drive[1], "tone": tone[1], "hold_repl": last, "shift": drive[0] - rest,
                     "drift": last - before, "hd2": drive[2] / drive[1]})
    return rows


def fit_detector(amplitude, hold_repl, scale):
    """Zero, slope and curvature of HOLD - REPL against the amplitude, over the span run."""
    amplitude = np.asarray(amplitude, dtype=float)
    hold_repl = np.asarray(hold_repl, dtype=float)
    if len(amplitude) < 4 or len(amplitude) != len(hold_repl):
        raise MeasureError("the detector fit needs at least 4 amplitudes")
    if not np.all(np.isfinite(amplitude)) or not np.all(np.isfinite(hold_repl)):
        raise MeasureError("the detector points are not all numbers")
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("the detector amplitudes do not rise plateau by plateau")
    curv, slope, offset = np.polyfit(amplitude, hold_repl, 2)
    error = np.max(np.abs(np.polyval([curv, slope, offset], amplitude) - hold_repl))
    if error > DETECTOR_FIT_TOLERANCE * scale:
        raise MeasureError(f"the detector's quadratic misses a point by {1e3 * error:.3g} mV")
    roots = np.roots([curv, slope, offset]) if abs(curv) > 1e-12 else np.array([-offset / slope])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= amplitude[0]) & (roots <= amplitude[-1])]
    if roots.size != 1:
        raise MeasureError(f"HOLD - REPL does not cross zero once between {1e3 * amplitude[0]:.4g} and "
                           f"{1e3 * amplitude[-1]:.4g} mV (from {1e3 * hold_repl[0]:.3g} to "
                           f"{1e3 * hold_repl[-1]:.3g} mV)")
    zero = roots[0]
    gradient = slope + 2 * curv * zero
    if gradient <= 0:
        raise MeasureError(f"HOLD - REPL falls with the amplitude at its zero ({gradient:.3g} V/V)")
    return {"zero": zero, "slope": gradient, "curv": curv, "low": amplitude[0], "high": amplitude[-1]}, error


def fit_compression(amplitude, ratio):
    """Gain ratio b0 (1 - comp A^2) from measured over small-signal drive gain."""
    amplitude = np.asarray(amplitude, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if len(amplitude) < 3:
        raise MeasureError("the compression fit needs at least 3 amplitudes")
    slope, b0 = np.polyfit(amplitude ** 2, ratio, 1)
    if b0 <= 0:
        raise MeasureError("the drive gain ratio extrapolates to zero or less")
    return b0, -slope / b0


# Integrator, from ngspice's printed values

INTEGRATOR_NAMES = ("iout", "edge", "iout2", "gm", "isource", "isink", "hz", "hzout", "vhigh", "zhigh", "vlow", "zlow")


def printed_values(text):
    """Every 'name = number' line that ngspice printed, in order."""
    values = []
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            values.append((name, float(number)))
        except ValueError:
            raise MeasureError(f"{name} = {number!r} is not a number") from None
    return values


def integrator_ranges(text, ranges=2):
    """The integrator deck's printed values, one dict a range, in the deck's order."""
    blocks, current = [], {}
    for name, value in printed_values(text):
        if name not in INTEGRATOR_NAMES:
            continue
        if name in current:
            blocks.append(current)
            current = {}
        current[name] = value
    if current:
        blocks.append(current)
    if len(blocks) != ranges:
        raise MeasureError(f"the integrator run printed {len(blocks)} sets of values, expected {ranges}")
    for number, block in enumerate(blocks):
        missing = [name for name in INTEGRATOR_NAMES if name not in block]
        if missing:
            raise MeasureError(f"the integrator run printed no {', '.join(missing)} for range {number}")
    return blocks


def leakage(params, vctrl, slope):
    """Current that the VCTRL clamp and Cint's limit take with VCTRL and Cint both at vctrl."""
    return (params["itail"] * np.exp((vctrl - params["vhigh"]) / slope)
            + params["ilimit"] * np.exp((vctrl - params["zhigh"]) / slope))


def fit_integrator(blocks, vbal, lift=LIFT, frequency=1e3):
    """gm and offset a range, then the tail current, Cint, Rz and the output limits.

    The clamp and the limit leak exponentially below their levels. OUT is held at
    vbal and at vbal + lift, and the change of current between the two gives the
    slope of that leakage, because the OTA's own current hardly moves. The offset
    is then what the OTA carries at balance less the leakage.
    """
    params = {}
    for label, block in zip(("150", "500"), blocks):
        if block["gm"] <= 0 or block["hz"] <= 0 or block["hzout"] <= 0:
            raise MeasureError(f"range {label}: gm, |z| and |OUT - z| must be positive")
        params[f"gm_{label}"] = block["gm"]
    first = blocks[0]
    tails = [(block["isource"] - block["isink"]) / 2 for block in blocks]
    if min(tails) <= 0 or min(block["isource"] for block in blocks) <= 0 or max(block["isink"] for block in blocks) >= 0:
        raise MeasureError("the integrator's output current does not change sign with its input")
    params["itail"] = float(np.mean(tails))
    params["cint"] = first["gm"] / (2 * np.pi * frequency * first["hz"])
    params["rz"] = first["hzout"] / first["gm"]
    params["vhigh"] = first["vhigh"]
    params["zhigh"] = first["zhigh"]
    params["vlow"] = first["vlow"]
    if not first["vlow"] < vbal < first["zhigh"] < first["vhigh"]:
        raise MeasureError(f"the output limits are out of order (low {first['vlow']:.4g}, balance {vbal:.4g}, "
                           f"Cint's limit {first['zhigh']:.4g}, clamp {first['vhigh']:.4g} V)")
    params["ilimit"] = (first["vhigh"] - first["zhigh"]) / params["rz"]

    step = first["iout"] - first["iout2"]
    if step <= 0:
        raise MeasureError("the integrator's output current does not fall as OUT rises toward the clamp")

    def excess(log_slope):
        slope = np.exp(log_slope)
        return leakage(params, vbal + lift, slope) - leakage(params, vbal, slope) - step

    low, high = np.log(0.005), np.log(0.5)
    if excess(low) * excess(high) > 0:
        raise MeasureError(f"a current step of {step * 1e9:.3g} nA over {lift * 1e3:.3g} mV fits no leakage slope "
                           "from 5 to 500 mV")
    params["vslope"] = float(np.exp(optimize.brentq(excess, low, high, xtol=1e-9)))
    for label, block in zip(("150", "500"), blocks):
        params[f"vos_{label}"] = (block["iout"] + leakage(params, vbal, params["vslope"])) / block["gm"]
    return params


# Envelope figures

def settle_time(t, amplitude, target, band=0.10):
    """First time after which the amplitude stays within band of target, or None."""
    outside = np.nonzero(np.abs(np.asarray(amplitude) - target) > band * target)[0]
    if not outside.size:
        return t[0]
    if outside[-1] == len(t) - 1:
        return None
    return t[outside[-1] + 1]


def settled_value(t, y, share=0.1, tolerance=1e-3):
    """Mean over the last share of the run, failing if it still moves by more than tolerance."""
    start = t[-1] - share * (t[-1] - t[0])
    late = y[t >= start]
    if late.size < 2:
        raise MeasureError("fewer than 2 points in the last part of the run")
    mean = wave.mean_between(t, y, start, t[-1])
    if np.ptp(late) > tolerance * max(abs(mean), 1e-12):
        raise MeasureError(f"still moving by {100 * np.ptp(late) / abs(mean):.3g}% over the last "
                           f"{100 * share:.0f}% of the run")
    return mean

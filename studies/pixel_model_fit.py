"""Parameters of views/photoreceptor_pixel.va from the tt runs of a sign-off run, with scipy."""
import csv
import math
import pathlib
import re
import sys

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import reader, step_figures  # noqa: E402
from model import step  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "photoreceptor" / "spec"
CURRENTS = {"10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}
CONTRASTS = ("1.5", "0.6667")

# the dynamics are fitted from 100 pA up, because the waveforms at 10 pA carry ngspice's
# rounding on vfb; below 100 pA every time constant of the weak-inversion loop scales with
# 1/Iph, so the model keeps the charges and the fast share of 100 pA
FITTED = ("100p", "1n", "10n")

# weight of the two rise times against the 101 points of each normalised waveform
RISE_WEIGHT = 3.0

# the model's adaptation_time in s, Cf / ga of the element at tt
ADAPTATION_TIME = 81.0

LEVEL = re.compile(r"(?m)^(pd0|vo0|vb|vdd)\s+(\S+)\s*$")


def simulate(iph, contrast, step_time, stop, fast_charge, bias_charge, fast_share, gain,
             adaptation_time, points):
    """Output change of the model after a step of iph by contrast, at the sample times."""
    reference = iph

    def slopes(time, state):
        fast, bias, adapted = state
        current = iph * (contrast if time >= step_time else 1.0)
        fast_current = reference * math.exp(fast)
        bias_current = reference * math.exp(bias)
        return [(current - fast_current) / fast_charge,
                (fast_current - bias_current) / bias_charge,
                (bias - adapted) / adaptation_time]

    tau_p = step_time / 10
    solution = solve_ivp(slopes, (0.0, stop), [0.0, 0.0, 0.0], t_eval=points, method="LSODA",
                         rtol=1e-8, atol=1e-10, max_step=tau_p / 4)
    if not solution.success:
        raise ValueError(f"the model did not integrate: {solution.message}")
    fast, bias, adapted = solution.y
    return fast_share * gain * (fast - adapted) + (1 - fast_share) * gain * (bias - adapted)


def run_folder(spec, name, contrast):
    return spec / "step" / f"tt_contrast_{contrast}_iph_{name}"


def levels(folder):
    """pd0, vo0, vb and vdd at the start of the transient of a step run."""
    found = dict(LEVEL.findall((folder / "run.log").read_text(errors="replace")))
    missing = {"pd0", "vo0", "vb", "vdd"} - set(found)
    if missing:
        raise ValueError(f"{folder / 'run.log'} holds no level of {' '.join(sorted(missing))}")
    return {name: float(value) for name, value in found.items()}


def plateau_gains(spec):
    gains = {}
    with open(spec / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] == "gain" and row["where"].startswith("tt iph="):
                gains[row["where"].split("=")[1]] = float(row["value"])
    missing = set(CURRENTS) - set(gains)
    if missing:
        raise ValueError(f"{spec / 'values.csv'} holds no tt gain at {' '.join(sorted(missing))}")
    return gains


def fit_dynamics(spec, name, gain, adaptation_time):
    """Fast and bias charges and fast share that match the waveforms up and down at one current."""
    runs = []
    for contrast in CONTRASTS:
        folder = run_folder(spec, name, contrast)
        record = step_figures.read_steps(folder)[0]
        waveform = reader.read_waveform(folder / record["waveform"], step_figures.WAVEFORM)
        time, output = waveform["time"], waveform["v(vo0)"]
        tau_p = record["tau_p"]
        measured = step.measure(time, output, record["step_time"], tau_p, down=record["contrast"] < 1)
        points = record["step_time"] + np.linspace(0.0, 100.0, 101) * tau_p
        shape = (np.interp(points, time, output) - measured.initial) / (measured.settled - measured.initial)
        runs.append((record, time, measured.rise_time / tau_p, points, shape))

    def residuals(values):
        fast, bias, share = values
        errors = []
        for record, time, rise, points, shape in runs:
            tau_p = record["tau_p"]
            charge = tau_p * record["iph"]
            model = simulate(record["iph"], record["contrast"], record["step_time"], time[-1], fast * charge,
                             bias * charge, share, gain, adaptation_time, time)
            result = step.measure(time, model, record["step_time"], tau_p, down=record["contrast"] < 1)
            errors.append(RISE_WEIGHT * (result.rise_time / tau_p / rise - 1))
            sampled = np.interp(points, time, model)
            errors.extend((sampled - sampled[0]) / (sampled[-1] - sampled[0]) - shape)
        return np.array(errors)

    fit = least_squares(residuals, [3.0, 17.0, 0.45], bounds=([0.05, 1.0, 0.05], [50.0, 100.0, 0.95]))
    if not fit.success:
        raise ValueError(f"the fit at {name} did not converge: {fit.message}")
    charge = runs[0][0]["tau_p"] * runs[0][0]["iph"]
    fast, bias, share = fit.x
    return {"fast_charge": fast * charge, "bias_charge": bias * charge, "fast_share": share}


def parameters(spec, adaptation_time):
    gains = plateau_gains(spec)
    values = {}
    for name in CURRENTS:
        found = levels(run_folder(spec, name, CONTRASTS[0]))
        values[f"vo_{name}"] = found["vo0"]
        values[f"pd_{name}"] = found["pd0"]
        values[f"gain_{name}"] = gains[name]
    dynamics = {name: fit_dynamics(spec, name, gains[name], adaptation_time) for name in FITTED}
    dynamics["10p"] = dynamics["100p"]
    for name in CURRENTS:
        for key, value in dynamics[name].items():
            values[f"{key}_{name}"] = value

    # the diode M4 on vb, from its level at 10 pA and 10 nA
    low = levels(run_folder(spec, "10p", CONTRASTS[0]))["vb"]
    middle = levels(run_folder(spec, "1n", CONTRASTS[0]))
    high = levels(run_folder(spec, "10n", CONTRASTS[0]))["vb"]
    values["bias_slope"] = (low - high) / math.log(CURRENTS["10n"] / CURRENTS["10p"])
    values["bias_drop"] = middle["vdd"] - middle["vb"]
    return values


def main(arguments):
    if len(arguments) > 2:
        print("usage: pixel_model_fit.py [SPEC_FOLDER [ADAPTATION_TIME_S]]", file=sys.stderr)
        return 2
    spec = pathlib.Path(arguments[0]) if arguments else SPEC
    adaptation_time = float(arguments[1]) if len(arguments) > 1 else ADAPTATION_TIME
    try:
        values = parameters(spec, adaptation_time)
    except (OSError, ValueError) as error:
        print(f"pixel_model_fit: no parameters, {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

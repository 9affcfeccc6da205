import math
import os
import pathlib
import sys

from measure import reader, step_figures
from model import step

COLUMNS = ["time", "v(vo0)", "v(model_vo)"]

# model_step deck runs
RUNS = ["10p_up", "10p_down", "1n_up", "1n_down", "10n_up", "10n_down"]


def figures_of(time, output, record):
    result = step.measure(time, output, record["step_time"], record["tau_p"], down=record["contrast"] < 1)
    return (result.settled - result.initial) / math.log(record["contrast"]), result.rise_time / record["tau_p"]


def relative_error(model, transistor):
    if transistor == 0:
        raise ValueError("the group's figure is 0, so no relative difference can be taken")
    return abs(model - transistor) / abs(transistor)


def compare(pairs):
    """Largest relative difference over (model, group) pairs."""
    if not pairs:
        raise ValueError("there is no step to compare")
    return max(relative_error(model, transistor) for model, transistor in pairs)


def comparison_figures(folder):
    records = {record["name"]: record for record in step_figures.read_steps(folder)}
    if sorted(records) != sorted(RUNS):
        raise ValueError(f"the model_step deck writes the runs {' '.join(RUNS)}, not {' '.join(records)}")
    figures = {}
    gains = []
    rise_times = []
    for name in RUNS:
        record = records[name]
        waveform = reader.read_waveform(folder / record["waveform"], COLUMNS)
        group_gain, group_rise = figures_of(waveform["time"], waveform["v(vo0)"], record)
        model_gain, model_rise = figures_of(waveform["time"], waveform["v(model_vo)"], record)
        figures[f"step_gain_{name}"] = group_gain
        figures[f"model_step_gain_{name}"] = model_gain
        figures[f"rise_time_tau_{name}"] = group_rise
        figures[f"model_rise_time_tau_{name}"] = model_rise
        gains.append((model_gain, group_gain))
        rise_times.append((model_rise, group_rise))
    figures["gain_error"] = compare(gains)
    figures["risetime_error"] = compare(rise_times)
    return figures


def main(arguments):
    if arguments:
        print("usage: python3 -m measure.model_comparison, in a run folder named by SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_comparison: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = comparison_figures(pathlib.Path(folder))
    except (OSError, ValueError) as error:
        print(f"model_comparison: no figures, {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

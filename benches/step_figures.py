import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import step  # noqa: E402

COLUMNS = ["name", "waveform", "iph", "tau_p", "step_time", "contrast"]

# the photocurrents of the similarity row, as the similarity deck names its runs
SIMILARITY = ["10p", "100p", "1n", "10n"]


def read_steps(folder):
    """Records of the steps.txt that a step deck writes beside its waveforms."""
    lines = [line.split() for line in (folder / "steps.txt").read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{folder / 'steps.txt'} does not start with the columns {' '.join(COLUMNS)}")
    records = []
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{folder / 'steps.txt'} holds a line of {len(fields)} fields: {' '.join(fields)}")
        record = dict(zip(COLUMNS, fields))
        for key in ("iph", "tau_p", "step_time", "contrast"):
            value = float(record[key])
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{key} of run {record['name']} is {record[key]}, not a positive number")
            record[key] = value
        if record["contrast"] == 1:
            raise ValueError(f"run {record['name']} has a contrast of 1, which is no step")
        records.append(record)
    if not records:
        raise ValueError(f"{folder / 'steps.txt'} lists no run")
    names = [record["name"] for record in records]
    if len(set(names)) != len(names):
        raise ValueError(f"{folder / 'steps.txt'} lists a run twice: {' '.join(names)}")
    return records


def read_waveform(path):
    """Time and v(vo0) from a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "v(vo0)"]:
        raise ValueError(f"{path} does not start with the columns time and v(vo0)")
    rows = lines[1:]
    if len(rows) < 3:
        raise ValueError(f"{path} holds {len(rows)} rows, fewer than 3")
    if any(len(row) != 2 for row in rows):
        raise ValueError(f"{path} holds a row that is not two numbers")
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1]


def measure(folder, record):
    time, output = read_waveform(folder / record["waveform"])
    return step.measure(time, output, record["step_time"], record["tau_p"], down=record["contrast"] < 1)


def step_figures(folder):
    records = read_steps(folder)
    if len(records) != 1:
        raise ValueError(f"the step bench writes one run, not {len(records)}")
    record = records[0]
    result = measure(folder, record)
    return {
        "overshoot": result.overshoot,
        "first_peak": result.first_peak,
        "step_gain": (result.settled - result.initial) / math.log(record["contrast"]),
        "rise_time_tau": result.rise_time / record["tau_p"],
    }


def similarity_figures(folder):
    records = {record["name"]: record for record in read_steps(folder)}
    if sorted(records) != sorted(SIMILARITY):
        raise ValueError(f"the similarity bench writes the runs {' '.join(SIMILARITY)}, not {' '.join(records)}")
    figures = {}
    products = []
    for name in SIMILARITY:
        record = records[name]
        result = measure(folder, record)
        # rise time times photocurrent is a charge, printed in fC
        product = result.rise_time * record["iph"] * 1e15
        products.append(product)
        figures[f"rise_time_tau_{name}"] = result.rise_time / record["tau_p"]
        figures[f"risetime_product_fc_{name}"] = product
    figures["risetime_spread"] = max(products) / min(products)
    return figures


def main(arguments):
    kinds = {"step": step_figures, "similarity": similarity_figures}
    if len(arguments) != 1 or arguments[0] not in kinds:
        print("usage: step_figures.py step|similarity, in a run folder named by SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("step_figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = kinds[arguments[0]](pathlib.Path(folder))
    except (OSError, ValueError) as error:
        print(f"step_figures: no figures, {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

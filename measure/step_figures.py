import math
import os
import pathlib
import sys

from measure import reader
from model import step

COLUMNS = ["name", "waveform", "iph", "tau_p", "step_time", "contrast"]
WAVEFORM = ["time", "v(vo0)"]

# similarity run names
SIMILARITY = ["10p", "100p", "1n", "10n"]


def read_steps(folder):
    path = folder / "steps.txt"
    records = []
    for fields in reader.read_table(path, COLUMNS):
        record = dict(zip(COLUMNS, fields))
        for key in ("iph", "tau_p", "step_time", "contrast"):
            value = reader.number(record[key], f"{key} of run {record['name']}")
            if value <= 0:
                raise ValueError(f"{key} of run {record['name']} is {record[key]}, not a positive number")
            record[key] = value
        if record["contrast"] == 1:
            raise ValueError(f"run {record['name']} has a contrast of 1, which is no step")
        records.append(record)
    names = [record["name"] for record in records]
    if len(set(names)) != len(names):
        raise ValueError(f"{path} lists a run twice: {' '.join(names)}")
    return records


def measure(folder, record):
    waveform = reader.read_waveform(folder / record["waveform"], WAVEFORM)
    return step.measure(waveform["time"], waveform["v(vo0)"], record["step_time"], record["tau_p"],
                        down=record["contrast"] < 1)


def step_figures(folder):
    records = read_steps(folder)
    if len(records) != 1:
        raise ValueError(f"the step bench writes one run, not {len(records)}")
    record = records[0]
    result = measure(folder, record)
    return {
        "overshoot": result.overshoot,
        "first_peak": result.first_peak,
        "peaked": 1.0 if result.peaked else 0.0,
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
        # charge in fC
        product = result.rise_time * record["iph"] * 1e15
        products.append(product)
        figures[f"rise_time_tau_{name}"] = result.rise_time / record["tau_p"]
        figures[f"risetime_product_fc_{name}"] = product
    figures["risetime_spread"] = max(products) / min(products)
    return figures


def main(arguments):
    kinds = {"step": step_figures, "similarity": similarity_figures}
    if len(arguments) != 1 or arguments[0] not in kinds:
        print("usage: python3 -m measure.step_figures step|similarity, in a run folder named by SIGNOFF_DIR",
              file=sys.stderr)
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

import math
import os
import pathlib
import sys

from measure import extracted_gain, pole_fit, reader, step_figures, wiring
from model import element, sizing, step

PLATEAU = ["frequency", "plateau_gain"]
SWEEP = "poles_vo0.txt"


def read_plateau(folder):
    rows = reader.read_table(folder / "plateau.txt", PLATEAU)
    if len(rows) != 1:
        raise ValueError(f"plateau.txt holds {len(rows)} rows, not one")
    frequency, gain = (reader.number(text, f"{name} in plateau.txt") for text, name in zip(rows[0], PLATEAU))
    if not (frequency > 0 and gain > 0):
        raise ValueError(f"plateau.txt gives a frequency of {frequency} and a gain of {gain}")
    return frequency, gain


def small_step(folder):
    records = step_figures.read_steps(folder)
    if [record["name"] for record in records] != ["small_step"]:
        raise ValueError(f"the poles bench writes the run small_step alone, not {len(records)} runs")
    record = records[0]
    return record, step_figures.measure(folder, record)


def relative(value, reference, what):
    if not reference > 0:
        raise ValueError(f"{what} of {reference} is no reference")
    return abs(value - reference) / reference


def extracted_wiring(netlist, header, temperature):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / extracted_gain.KIT
    models = kit / "libs.tech" / "ngspice" / "models"
    library, section = extracted_gain.cap_section(header.read_text())
    model = extracted_gain.mim_model(models, library, section, temperature)
    pixels = extracted_gain.drawn_sizes()["group_pixels"]
    return wiring.pixel_wiring(netlist.read_text(), model, 0, pixels)


def figures(folder, corner, points, wires):
    record, result = small_step(folder)
    current = record["iph"]
    pixel = sizing.drawn_pixel(points, corner, current, wiring=wires)
    devices_only = sizing.drawn_pixel(points, corner, current)

    # fit of the sweep, started from the model
    frequency, response = pole_fit.read_sweep(folder / SWEEP)
    fit = pole_fit.fit(frequency, response, pixel.poles, pixel.zero, rolloff=True, doublet=True)
    comparison = pole_fit.compare(fit, pixel.poles, pixel.zero)

    # small step against the plateau of the same operating point
    _, plateau = read_plateau(folder)
    small_gain = (result.settled - result.initial) / math.log(record["contrast"])

    # rise time of the model with the element, read as the bench reads the circuit's
    model, tau_p = sizing.drawn_element(points, corner, current, wires)
    settle = step.SETTLE * record["tau_p"] / tau_p
    model_rise = element.step_figures(model, settle).rise_time * tau_p
    third_order_rise = sizing.step_figures(pixel.parameters).rise_time * pixel.tau_p

    found = {
        "fit_pair": 1.0 if fit.form == "pair" else 0.0,
        "fit_residual": fit.residual,
        "pole_error": comparison["pole_error"],
        "small_step_gain": small_gain,
        "step_gain_error": relative(small_gain, plateau, "the plateau gain"),
        "small_step_rise_time_us": result.rise_time * 1e6,
        "model_rise_time_us": model_rise * 1e6,
        "third_order_rise_time_us": third_order_rise * 1e6,
        "model_risetime_error": relative(model_rise, result.rise_time, "the rise time"),
        "pole_error_devices_only": pole_fit.compare(fit, devices_only.poles, devices_only.zero)["pole_error"],
        "fit_wiring_pole_hz": fit.wb / (2 * math.pi),
        "fit_doublet_gain_step": fit.doublet[1] / fit.doublet[0],
    }
    for name, value in comparison.items():
        if name != "pole_error":
            found[f"pole_error_{name}"] = value
    return fit, found


def form_line(fit):
    frequencies = ", ".join(f"{abs(pole) / (2 * math.pi):.4g}" for pole in fit.poles if pole.imag >= 0)
    kind = "a complex pair, a real pole and a zero" if fit.form == "pair" else "three real poles and a zero"
    return f"fit form: {kind}, poles at {frequencies} Hz, zero at {abs(fit.zero) / (2 * math.pi):.4g} Hz"


def main(arguments):
    if arguments:
        print("usage: python3 -m measure.poles, in a run folder named by SIGNOFF_DIR", file=sys.stderr)
        return 2
    names = ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"poles: {', '.join(missing)} must be set", file=sys.stderr)
        return 2
    folder, corner, netlist, header, temperature = (os.environ[name] for name in names)
    try:
        path = pathlib.Path(os.environ.get("MEEPA_OPERATING_POINTS", sizing.OPERATING_POINTS))
        points = sizing.read_operating_points(path.read_text())
        wires = extracted_wiring(pathlib.Path(netlist), pathlib.Path(header),
                                 reader.number(temperature, "SIGNOFF_TEMP"))
        fit, found = figures(pathlib.Path(folder), corner, points, wires)
    except (OSError, ValueError) as error:
        print(f"poles: no figures, {error}", file=sys.stderr)
        return 1
    print(form_line(fit))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from measure import pole_fit, poles
from model import element, sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "poles_tt_1n"

# wires of pixel 0 in the group extracted at tt by signoff, read by measure.wiring
WIRES = {"pd_ground": 2.31298e-14, "vo_ground": 1.29951e-13, "pd_vo": 8.41288e-15, "vb_ground": 7.72675e-14,
         "vb_vo": 4.70974e-14, "cf": 3.05151e-13, "ca": 7.0678e-13, "acl": 3.31617, "vfb_vo": 2.97678e-13,
         "vfb_ground": 7.0507e-13, "middle_vo": 1.72854e-14, "middle_vfb": 1.61729e-14, "middle_ground": 3.9574e-15}

CURRENT = 1e-9
TAU = 1e-13 * 0.025852 / CURRENT
CONTRAST = 1.05


@pytest.fixture(scope="module")
def points():
    return sizing.read_operating_points(sizing.OPERATING_POINTS.read_text())


@pytest.fixture(scope="module")
def model(points):
    return sizing.drawn_pixel(points, "tt", CURRENT, wiring=WIRES)


def write_folder(folder, pixel, plateau_factor=1.0, time_factor=1.0, gain_factor=1.0, pole_factor=1.0):
    """A run folder whose sweep and small step follow the model, each scaled as asked."""
    numerator, denominator = sizing.third_order.polynomials(pixel.parameters)
    gain = pixel.plateau_gain

    # sweep of the model, poles and zero moved by pole_factor
    frequency = np.logspace(math.log10(1e-3 / (2 * math.pi * TAU)), math.log10(10 / (2 * math.pi * TAU)), 161)
    s = 2j * np.pi * frequency * pixel.tau_p / pole_factor
    response = np.polyval(numerator, s) / np.polyval(denominator, s) * pixel.thermal_voltage
    rows = "".join(f" {f:.10e}  {v.real:.10e} {v.imag:.10e} \n" for f, v in zip(frequency, response))
    (folder / "poles_vo0.txt").write_text(" frequency         v(vo0)            v(vo0)           \n" + rows)

    # plateau and small step
    (folder / "plateau.txt").write_text(f"frequency plateau_gain\n615.3 {gain * plateau_factor:.8g}\n")
    time = np.linspace(0, 112 * TAU, 20001)
    step_time = 10 * TAU
    x = np.clip(time - step_time, 0, None) / (pixel.tau_p * time_factor)
    _, unit = signal.step(signal.lti(numerator, denominator), T=x[x > 0])
    shape = np.zeros_like(time)
    shape[x > 0] = unit / unit[-1]
    output = 1.0 + gain * gain_factor * math.log(CONTRAST) * shape
    (folder / "small_step_vo0.txt").write_text(
        " time            v(vo0)         \n" + "".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, output)))
    (folder / "steps.txt").write_text("name waveform iph tau_p step_time contrast\n"
                                      f"small_step small_step_vo0.txt {CURRENT} {TAU} {step_time} {CONTRAST}\n")


def test_the_model_read_back_gives_no_error(tmp_path, points, model):
    write_folder(tmp_path, model)
    fit, found = poles.figures(tmp_path, "tt", points, WIRES)
    assert found["pole_error"] < 0.01
    assert found["step_gain_error"] < 0.01
    assert found["model_risetime_error"] < 0.01
    assert found["small_step_gain"] == pytest.approx(model.plateau_gain, rel=0.01)
    assert fit.form in ("pair", "real")


@pytest.mark.parametrize("factor, error", [(1.25, 0.25), (0.8, 0.2)])
def test_poles_moved_read_as_their_relative_difference(tmp_path, points, model, factor, error):
    write_folder(tmp_path, model, pole_factor=factor)
    _, found = poles.figures(tmp_path, "tt", points, WIRES)
    assert found["pole_error"] == pytest.approx(error, rel=0.05)


@pytest.mark.parametrize("factor", [1.049, 1.051, 1 / 1.049, 1 / 1.051])
def test_step_gain_error_just_either_side_of_five_percent(tmp_path, points, model, factor):
    write_folder(tmp_path, model, plateau_factor=factor)
    _, found = poles.figures(tmp_path, "tt", points, WIRES)
    assert found["step_gain_error"] == pytest.approx(abs(1 / factor - 1), rel=0.05)
    assert (found["step_gain_error"] > 0.05) == (abs(1 / factor - 1) > 0.05)


@pytest.mark.parametrize("factor", [1.25, 0.8])
def test_rise_time_error_in_both_senses(tmp_path, points, model, factor):
    write_folder(tmp_path, model, time_factor=factor)
    _, found = poles.figures(tmp_path, "tt", points, WIRES)

    # the circuit's rise time measured apart, the model's with the element, read at the bench's window
    record, result = poles.small_step(tmp_path)
    with_element, tau_p = sizing.drawn_element(points, "tt", CURRENT, WIRES)
    rise = element.step_figures(with_element, 100 * TAU / tau_p).rise_time * tau_p
    assert found["model_risetime_error"] == pytest.approx(abs(rise - result.rise_time) / result.rise_time, rel=1e-9)
    assert found["model_risetime_error"] == pytest.approx(abs(1 / factor - 1), rel=0.15)
    assert found["small_step_rise_time_us"] == pytest.approx(result.rise_time * 1e6, rel=1e-5)


@pytest.mark.parametrize("name", ["poles_vo0.txt", "plateau.txt", "steps.txt", "small_step_vo0.txt"])
def test_a_missing_file_fails(tmp_path, points, model, name):
    write_folder(tmp_path, model)
    (tmp_path / name).unlink()
    with pytest.raises((OSError, ValueError)):
        poles.figures(tmp_path, "tt", points, WIRES)


def test_a_garbled_plateau_fails(tmp_path, points, model):
    write_folder(tmp_path, model)
    (tmp_path / "plateau.txt").write_text("frequency plateau_gain\n615.3 0.25x\n")
    with pytest.raises(ValueError, match="plateau"):
        poles.figures(tmp_path, "tt", points, WIRES)


def test_a_corner_without_operating_points_fails(tmp_path, points, model):
    write_folder(tmp_path, model)
    with pytest.raises(StopIteration):
        poles.figures(tmp_path, "nokit_corner", points, WIRES)


def test_the_command_needs_its_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.poles"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_CORNER" in result.stderr


# the sweep of the extracted group at tt and 1 nA, from signoff sim signoff/photoreceptor.toml poles

def test_fit_of_the_extracted_group(model):
    frequency, response = pole_fit.read_sweep(FIXTURE / "poles_vo0.txt")
    fit = pole_fit.fit(frequency, response, model.poles, model.zero, rolloff=True, doublet=True)
    assert fit.form == "pair"
    assert fit.residual < 0.005
    assert pole_fit.compare(fit, model.poles, model.zero)["pole_error"] < 0.2


def test_dominant_pole_against_a_hand_calculation(points, model):
    # the bias pole is the diode conductance of the eight M4 over all the capacitance on vb:
    # the bias array, the gates of M4 and of the 28 M3 of each pixel, and the wires
    devices = sizing.operating_point(points, "tt", CURRENT)
    source, output = devices["mirror_input"], devices["mirror_output"]
    width = 1.75e-6 / output["w"]
    gates = source["cgg"] + source["cgsol"] + source["cgdol"] + 28 * (output["cgg"] + output["cgsol"] + output["cgdol"])
    bias = 4 * sizing.mim(24.3, "tt") + 8 * (gates * width + devices["feedback"]["cgdol"] + WIRES["vb_ground"]
                                             + WIRES["vb_vo"])
    hand = 8 * source["gm"] / (2 * math.pi * bias)
    assert 3500 < hand < 5000

    frequency, response = pole_fit.read_sweep(FIXTURE / "poles_vo0.txt")
    fit = pole_fit.fit(frequency, response, model.poles, model.zero, rolloff=True, doublet=True)
    dominant = min(fit.real_poles) / (2 * math.pi)
    assert dominant == pytest.approx(hand, rel=0.2)

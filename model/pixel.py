from dataclasses import dataclass

import numpy as np
from scipy import constants

from model import third_order
from model.validate import not_negative, number, positive, within


@dataclass(frozen=True)
class Pixel:
    parameters: third_order.Parameters
    thermal_voltage: float
    Cin: float
    tau_p: float
    poles: np.ndarray
    zero: float
    zeros: np.ndarray
    plateau_gain: float


def thermal_voltage(temperature):
    within("temperature", temperature, -60.0, 200.0)
    return constants.k * (temperature + constants.zero_Celsius) / constants.e


def evaluate(*, gm1, kappa1, gm2, kappa2, gm3, gm4, go, Cpd, Cin_devices, Co, Cb, Cb_devices, Cf, Ca,
             photocurrent, temperature, pixels=8, Cc_coupling=0.0, Cv_coupling=0.0):
    for name, value in (("gm1", gm1), ("gm2", gm2), ("gm3", gm3), ("gm4", gm4), ("go", go), ("Cpd", Cpd),
                        ("Cf", Cf), ("Ca", Ca), ("photocurrent", photocurrent)):
        positive(name, value)
    for name, value in (("Cin_devices", Cin_devices), ("Co", Co), ("Cb", Cb), ("Cb_devices", Cb_devices),
                        ("Cc_coupling", Cc_coupling), ("Cv_coupling", Cv_coupling)):
        not_negative(name, value)
    within("kappa1", kappa1, 0.0, 1.0)
    within("kappa2", kappa2, 0.0, 1.0)
    if number("pixels", pixels) != int(pixels) or pixels < 1:
        raise ValueError(f"pixels must be a whole number of at least 1, not {pixels!r}")
    if Cb + Cb_devices <= 0:
        raise ValueError("the bias node has no capacitance")

    # the coupling capacitance is also counted to ground on both of its nodes
    if Cc_coupling > min(Cin_devices, Co):
        raise ValueError(f"Cc_coupling {Cc_coupling:.4g} F exceeds Cin_devices {Cin_devices:.4g} F or Co {Co:.4g} F, "
                         "which must hold it")
    if Cv_coupling > min(Co, (Cb + Cb_devices) / pixels):
        raise ValueError(f"Cv_coupling {Cv_coupling:.4g} F exceeds Co {Co:.4g} F or the bias node's share "
                         f"{(Cb + Cb_devices) / pixels:.4g} F, which must hold it")

    # a source conductance above Iph / UT cannot occur and points to a unit error
    thermal = thermal_voltage(temperature)
    source = gm1 / kappa1
    if source > 1.1 * photocurrent / thermal:
        raise ValueError(f"source conductance of M1 {source:.4g} S exceeds photocurrent / UT "
                         f"{photocurrent / thermal:.4g} S")

    amplifier = gm2 / kappa2
    Cin = Cpd + Cin_devices
    parameters = third_order.Parameters(
        A=amplifier / go,
        m=amplifier / source,
        Acl=(Cf + Ca) / Cf,
        Ro=(Co + Cf * Ca / (Cf + Ca)) / Cin,
        Rb=(Cb + Cb_devices) / (pixels * Cin),
        kappa1=kappa1,
        kappa2=kappa2,
        kappa3=gm3 / amplifier,
        kappa4=gm4 / (pixels * source),
        Rc=Cc_coupling / Cin,
        Rv=Cv_coupling / Cin,
    )
    tau_p = Cin / source
    return Pixel(
        parameters=parameters,
        thermal_voltage=thermal,
        Cin=Cin,
        tau_p=tau_p,
        poles=third_order.poles(parameters) / tau_p,
        zero=third_order.zero(parameters) / tau_p,
        zeros=third_order.zeros(parameters) / tau_p,
        plateau_gain=third_order.plateau(parameters) * thermal,
    )

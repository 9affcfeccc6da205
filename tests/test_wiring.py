import pytest

from measure import extracted_gain, wiring
from test_extracted_gain import CA, CF, MODELS, capacitor, group_netlist

MODEL = extracted_gain.mim_model(MODELS, "cornerCAP.lib", "cap_typ", 27.0)

# wires of one pixel, in farad
WIRES = [
    capacitor("pg", "pd0__label0xn0", "vss__label24xt1", 17e-15),
    capacitor("pd", "pd0__label0xn1", "vdd__label26xt2", 2e-15),
    capacitor("pv", "pd0__label0xn2", "vo0__label1xt3", 8e-15),
    capacitor("po", "pd0__label0xn3", "vo3__label9xt3", 1e-15),
    capacitor("pp", "pd0__label0xn4", "pd1__label3xn0", 5e-15),
    capacitor("og", "vo0__label1xt5", "vss__label24xt7", 80e-15),
    capacitor("oi", "vo0__label1xt6", "xpixel0_vfb__a_0_t2", 10e-15),
    capacitor("om", "vo0__label1xt7", "xpixel0_xelement_middle", 17e-15),
    capacitor("mf", "xpixel0_xelement_middle", "xpixel0_vfb__a_0_t3", 16e-15),
    capacitor("mg", "xpixel0_xelement_middle", "vss__label24xt9", 3e-15),
]
BIAS = [capacitor(f"b{pixel}", "vb__label25xt1", f"vo{pixel}__label1xt9", 47e-15) for pixel in range(8)] + [
    capacitor("bd", "vb__label25xt2", "vdd__label26xt3", 440e-15),
    capacitor("bp", "vb__label25xt3", "pd0__label0xn5", 16e-15),
]


def read(extra):
    return wiring.pixel_wiring(group_netlist(extra=extra), MODEL)


def test_wires_are_sorted_by_what_they_join():
    found = read(WIRES + BIAS)

    # pd to vb counts to ground on both sides, and pd to another pixel's pd carries no current
    assert found["pd_ground"] == pytest.approx(17e-15 + 2e-15 + 16e-15)
    assert found["pd_vo"] == pytest.approx(9e-15)
    assert found["vo_ground"] == pytest.approx(80e-15)
    assert found["vb_vo"] == pytest.approx(47e-15)
    assert found["vb_ground"] == pytest.approx((440e-15 + 16e-15) / 8)


def test_divider_of_the_extraction_with_its_wires():
    found = read(WIRES + BIAS)
    # the middle node adds its series path from vo to vfb to Cf, and its share to ground to Ca
    series = 17e-15 * 16e-15 / (17e-15 + 16e-15 + 3e-15)
    assert found["cf"] == pytest.approx(CF + 10e-15 + series, rel=1e-6)
    assert found["cf"] + found["ca"] > CF + CA + 10e-15
    assert found["acl"] == pytest.approx((found["cf"] + found["ca"]) / found["cf"], rel=1e-9)


def test_nodes_of_the_element():
    found = read(WIRES + BIAS)
    assert found["vfb_vo"] == pytest.approx(CF + 10e-15, rel=1e-6)
    assert found["vfb_ground"] == pytest.approx(CA, rel=1e-6)
    assert (found["middle_vo"], found["middle_vfb"], found["middle_ground"]) == pytest.approx((17e-15, 16e-15, 3e-15))


def test_an_element_without_its_couplings_fails():
    kept = [line for line in WIRES + BIAS if not line.startswith("Cmf")]
    with pytest.raises(ValueError, match="middle node"):
        read(kept)


@pytest.mark.parametrize("net", ["pd0", "vo0", "vb"])
def test_a_net_without_wires_fails(net):
    kept = [line for line in WIRES + BIAS if f" {net}__" not in line]
    with pytest.raises(ValueError, match=f"no wire capacitance on {net}"):
        read(kept)


def test_a_netlist_without_the_group_fails():
    with pytest.raises(ValueError, match="photoreceptor_group"):
        wiring.pixel_wiring(group_netlist(extra=WIRES + BIAS).replace("photoreceptor_group", "other"), MODEL)


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="capacitor"):
        read(WIRES + BIAS + ["Cbad vb__label25xt4 vss 1f 2f"])

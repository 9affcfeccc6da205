# first-cut sizes of the plan, read by the layout generators and the netlist writer
namespace eval sizes {
    # feedback transistor M1 and amplifier M2, sg13_hv_nmos
    variable m1_w 2.0
    variable m1_l 2.0
    variable m2_w 8.0
    variable m2_l 2.0

    # pMOS mirror, M4 is one unit and M3 is ratio units
    variable mirror_w 1.0
    variable mirror_l 4.0
    variable mirror_ratio 24

    # adaptive element, two sg13_hv_pmos
    variable element_w 0.3
    variable element_l 10.0

    # feedback divider, Cf is small units and Ca large units
    variable divider_unit 5.6
    variable divider_small 6
    variable divider_large 14

    # compensation capacitor from vo to pd, against the ring of one pixel stepped alone
    variable compensation_unit 3.12

    # shared bias capacitor of the group of eight
    variable biascap_unit 24.3
    variable biascap_rows 2
    variable biascap_columns 2

    variable group_pixels 8
}

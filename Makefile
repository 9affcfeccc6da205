MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the venv that .ci/run makes, where there is one
PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)

PRIMITIVES = mirror_pixel row_m1 row_m2 element_pixel divider_pixel compensation_pixel biascap_group guard_ptap guard_ntap
BLOCKS = photoreceptor_pixel photoreceptor_group
CELLS = $(PRIMITIVES) $(BLOCKS)

LAYOUT_SOURCES = layout/build.tcl $(wildcard layout/primitives/*.tcl) design/sizes.tcl
NETLIST_SOURCES = netlist/write.tcl netlist/devices.tcl design/sizes.tcl

.PHONY: all layouts netlists benches points test unit clean
.DELETE_ON_ERROR:

all: layouts netlists benches
	signoff run signoff/photoreceptor.toml

layouts: $(CELLS:%=build/mag/%.mag)
netlists: $(CELLS:%=build/netlist/%.spice)
benches: build/benches/sizes.spice build/benches/element_well.spice

build/mag/%.mag: layout/cells/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p build
	MEEPA_CELL=$* $(MAGIC) layout/build.tcl > build/$*.layout.log 2>&1 || (tail -20 build/$*.layout.log; exit 1)

build/netlist/%.spice: netlist/cells/%.tcl $(NETLIST_SOURCES)
	tclsh netlist/write.tcl build/netlist $*

build/benches/sizes.spice: benches/sizes.tcl design/sizes.tcl
	tclsh benches/sizes.tcl $@

# the layout run of element_pixel writes this file before it saves the cell, so the file
# is touched to stay newer than the cell
build/benches/element_well.spice: build/mag/element_pixel.mag
	@test -f $@ || { echo "$@ is missing, remove $< and build it again"; exit 1; }
	@touch $@

# the pixel places the primitive cells, and the group places the pixel
build/mag/photoreceptor_pixel.mag: $(PRIMITIVES:%=build/mag/%.mag)
build/mag/photoreceptor_group.mag: build/mag/photoreceptor_pixel.mag build/mag/biascap_group.mag
build/netlist/photoreceptor_pixel.spice: $(wildcard netlist/cells/*.tcl)
build/netlist/photoreceptor_group.spice: $(wildcard netlist/cells/*.tcl)

points: build/operating_points/operating_points.csv

build/operating_points/operating_points.csv: benches/operating_points.tcl $(CELLS:%=build/netlist/%.spice) build/benches/sizes.spice build/benches/element_well.spice benches/dc_path.spice benches/well_diodes.spice benches/op_check.spice signoff/photoreceptor.limits.toml
	tclsh benches/operating_points.tcl

unit: points
	$(PYTHON) -m pytest -q tests

test: layouts netlists benches unit
	signoff run signoff/primitives.toml
	signoff run signoff/photoreceptor.toml

clean:
	rm -rf build

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the .ci/run venv first
PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)

PRIMITIVES = mirror_pixel row_m1 row_m2 element_pixel divider_pixel compensation_pixel biascap_group guard_ptap guard_ntap \
	row_follower row_select column_load
BLOCKS = photoreceptor_pixel photoreceptor_group photoreceptor_column
CELLS = $(PRIMITIVES) $(BLOCKS)

# numpy and scipy on one thread each, because their thread pools spin on the cores that the
# simulations need
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

# sign-off configurations and timer
CONFIGS = primitives photoreceptor readout
TIMED = bash .ci/timed

LAYOUT_SOURCES = layout/build.tcl $(wildcard layout/primitives/*.tcl) design/sizes.tcl
NETLIST_SOURCES = netlist/write.tcl netlist/devices.tcl design/sizes.tcl

.PHONY: all $(CONFIGS:%=signoff-%) unit-timed unit-first unit-rest layouts gds lef netlists extracted order-test stand-in-check benches osdi points test unit rules datasheet clean scanner cosim
.DELETE_ON_ERROR:

all: layouts netlists benches lef osdi cosim
	signoff run signoff/photoreceptor.toml
	$(MAKE) --no-print-directory datasheet

layouts: $(CELLS:%=build/mag/%.mag) build/layout/sizes.tcl
gds: $(CELLS:%=build/gds/%.gds)
lef: $(BLOCKS:%=build/lef/%.lef)
netlists: $(CELLS:%=build/netlist/%.spice)
extracted: $(BLOCKS:%=build/extracted/own/%.spice)
benches: build/benches/sizes.spice build/benches/element_well.spice
osdi: build/osdi/photoreceptor_pixel.osdi

build/osdi/%.osdi: views/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# order-test and stand-in-check take about 30 CPU minutes each, so neither is in make test
order-test:
	$(PYTHON) -m measure.order_test

stand-in-check: layouts netlists
	signoff extract signoff/photoreceptor.toml photoreceptor_group
	$(PYTHON) -m measure.stand_in_check build/extracted/photoreceptor_group.spice

# scanner testbench and cosim library
scanner: build/scanner/scanner_tb.vvp
	vvp -n $<

build/scanner/scanner_tb.vvp: rtl/scanner.v rtl/scanner_tb.v
	@mkdir -p build/scanner
	iverilog -g2012 -Wall -o $@ $^

cosim: build/scanner/scanner.so

# vlnggen builds in its working folder, names the library after its first source and exits
# with 0 when Verilator fails, so the old library is removed first and the new one looked for after
build/scanner/scanner.so: rtl/scanner.v rtl/scanner_cosim.v
	@mkdir -p build/scanner
	rm -rf $@ build/scanner/scanner_obj_dir
	cd build/scanner && ngspice vlnggen -- --build-jobs 2 --top-module scanner_cosim $(addprefix $(CURDIR)/,$^) \
		> vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/scanner/vlnggen.log; exit 1; }

build/mag/%.mag: layout/cells/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p build
	MEEPA_CELL=$* $(MAGIC) layout/build.tcl > build/$*.layout.log 2>&1 || (tail -20 build/$*.layout.log; exit 1)

# GDS with every subcell
build/gds/%.gds: build/mag/%.mag layout/gds.tcl
	@mkdir -p build
	MEEPA_CELL=$* $(MAGIC) layout/gds.tcl > build/$*.gds.log 2>&1 || (tail -20 build/$*.gds.log; exit 1)

# views/*.lef are copies of these, which the sign-off compares
build/lef/%.lef: build/mag/%.mag layout/lef.tcl
	@mkdir -p build
	MEEPA_CELL=$* $(MAGIC) layout/lef.tcl > build/$*.lef.log 2>&1 || (tail -20 build/$*.lef.log; exit 1)

# own R and C extraction
build/extracted/own/%.spice: build/mag/%.mag build/netlist/%.spice layout/extract.tcl layout/extracted_netlist.tcl
	@mkdir -p build
	MEEPA_CELL=$* $(MAGIC) layout/extract.tcl > build/$*.extract.log 2>&1 || (tail -20 build/$*.extract.log; exit 1)

build/netlist/%.spice: netlist/cells/%.tcl $(NETLIST_SOURCES)
	tclsh netlist/write.tcl build/netlist $*

build/benches/sizes.spice: benches/sizes.tcl design/sizes.tcl
	tclsh benches/sizes.tcl $@

# the sizes that the studies and documents read, measured on the drawn cells. The same run
# writes the element's well for the testbenches, so that file is only touched to stay newer.
build/layout/sizes.tcl: build/mag/element_pixel.mag build/mag/photoreceptor_pixel.mag \
		build/mag/photoreceptor_group.mag layout/sizes.tcl $(wildcard layout/primitives/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/sizes.tcl > build/sizes.layout.log 2>&1 || (tail -20 build/sizes.layout.log; exit 1)

build/benches/element_well.spice: build/layout/sizes.tcl
	@test -f $@ || { echo "$@ is missing, remove $< and build it again"; exit 1; }
	@touch $@

# hierarchy dependencies
build/mag/photoreceptor_pixel.mag: $(PRIMITIVES:%=build/mag/%.mag)
build/mag/photoreceptor_group.mag: build/mag/photoreceptor_pixel.mag build/mag/biascap_group.mag
build/gds/photoreceptor_pixel.gds: $(PRIMITIVES:%=build/mag/%.mag)
build/gds/photoreceptor_group.gds: $(PRIMITIVES:%=build/mag/%.mag) build/mag/photoreceptor_pixel.mag
build/lef/photoreceptor_pixel.lef: $(PRIMITIVES:%=build/mag/%.mag)
build/lef/photoreceptor_group.lef: $(PRIMITIVES:%=build/mag/%.mag) build/mag/photoreceptor_pixel.mag
build/netlist/photoreceptor_pixel.spice: $(wildcard netlist/cells/*.tcl)
build/netlist/photoreceptor_group.spice: $(wildcard netlist/cells/*.tcl)
build/mag/photoreceptor_column.mag: build/mag/photoreceptor_group.mag build/mag/column_load.mag build/mag/row_follower.mag build/mag/row_select.mag
build/gds/photoreceptor_column.gds: $(PRIMITIVES:%=build/mag/%.mag) build/mag/photoreceptor_pixel.mag build/mag/photoreceptor_group.mag
build/lef/photoreceptor_column.lef: $(PRIMITIVES:%=build/mag/%.mag) build/mag/photoreceptor_pixel.mag build/mag/photoreceptor_group.mag
build/netlist/photoreceptor_column.spice: $(wildcard netlist/cells/*.tcl)

points: build/operating_points/operating_points.csv

build/operating_points/operating_points.csv: studies/operating_points.tcl studies/ngspice_runs.tcl $(CELLS:%=build/netlist/%.spice) build/benches/sizes.spice build/benches/element_well.spice benches/dc_path.spice benches/well_diodes.spice benches/op_check.spice signoff/photoreceptor.limits.toml
	tclsh studies/operating_points.tcl

rules: gds
	$(PYTHON) checks/layout_rules.py --report build/layout_rules/report.txt $(CELLS:%=build/gds/%.gds)

unit: points
	$(PYTHON) -m pytest -q -m 'not after_signoff' tests

# the unit tests in two halves of about equal length, so that make test runs them on two cores
UNIT_FIRST = tests/test_scanner_cosim.py tests/test_poles_bench.py tests/test_sizing.py tests/test_pole_fit.py

unit-first: points
	$(PYTHON) -m pytest -q -p no:cacheprovider -m 'not after_signoff' $(UNIT_FIRST)

unit-rest: points
	$(PYTHON) -m pytest -q -p no:cacheprovider -m 'not after_signoff' $(UNIT_FIRST:%=--ignore=%) tests

# the sign-offs run one after another, each on every core it may use, and only the unit tests
# run beside the primitives' sign-off, because an ngspice run takes half as long again when two
# share a core. The layouts build serially, because a parallel build can leave the pixel's LEF
# without its header.
test:
	$(TIMED) layouts $(MAKE) --no-print-directory layouts netlists benches lef osdi cosim scanner
	$(TIMED) "own checks" $(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory -k -j2 -Otarget unit-timed signoff-primitives
	$(MAKE) --no-print-directory -k signoff-readout signoff-photoreceptor
	$(TIMED) "tests after the sign-offs" $(PYTHON) -m pytest -q -m after_signoff tests

unit-timed:
	$(TIMED) "unit tests" $(MAKE) --no-print-directory -j2 -Otarget unit-first unit-rest

$(CONFIGS:%=signoff-%): signoff-%:
	$(TIMED) "signoff $*" signoff run signoff/$*.toml

# from the last run of signoff/photoreceptor.toml, which this target does not start
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/photoreceptor

clean:
	rm -rf build

# nanotagcells: layouts from source, then tests and sign-off

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY := $(wildcard lib/*.tcl)
RECTIFIER_CELLS := rect8 rect16
RECTIFIER_SOURCES := cells/rectifier/sizing.tcl cells/rectifier/rectifier.tcl cells/rectifier/build.tcl

all: $(RECTIFIER_CELLS:%=build/gds/%.gds)

build/gds/%.gds build/mag/%.mag: $(LIBRARY) $(RECTIFIER_SOURCES)
	mkdir -p build/gds build/mag
	rm -f build/mag/$*.mag build/gds/$*.gds
	CELL=$* $(MAGIC) cells/rectifier/build.tcl </dev/null >build/$*.magic.log 2>&1 || (cat build/$*.magic.log; exit 1)
	test -s build/gds/$*.gds

# rect16 redraws rect8 into build/mag, so the two builds must not run at once
build/gds/rect16.gds: build/gds/rect8.gds

test: all
	tclsh tests/run.tcl

unit:
	tclsh tests/run.tcl -unit

signoff: all
	signoff run signoff/rectifier.toml

sizing:
	tclsh cells/rectifier/sizing.tcl

# sizing study on extracted tiles (doc/sizing-study.md), outside CI; JOBS runs at once
JOBS ?= 6
sizing-study:
	tclsh cells/rectifier/study/study.tcl -jobs $(JOBS) $(CANDIDATES)

# second simulations of one candidate's rect8 and rect16 figures at ss_cold
sizing-check:
	tclsh cells/rectifier/study/study.tcl -check -jobs 2 $(CANDIDATE)

# schematic run behind the starting sizes (doc/sizing-start.md), outside CI
start:
	mkdir -p build/start
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/start/.spiceinit
	cd build/start && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/cells/rectifier/benches/start_ss_cold.sp

clean:
	rm -rf build

.PHONY: all test unit signoff sizing sizing-study sizing-check start clean

# nanotagcells: layouts from source, then tests and sign-off

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY := $(wildcard lib/*.tcl)
RECTIFIER_CELLS := rect8 rect16 rect8_nvt
RECTIFIER_SOURCES := cells/rectifier/sizing.tcl cells/rectifier/rectifier.tcl cells/rectifier/build.tcl
PRIMITIVE_CELLS := tgate tgate_small tgate_large tgate_long pair_n pair_n_small pair_p \
	mirror_p mirror_p_2 mirror_n mim_array mim_array_small mim_array_10 \
	pair_n_long pair_p_long pair_n_xl pair_p_xl tgate_bias tgate_min
PRIMITIVE_SOURCES := cells/primitives/sizes.tcl cells/primitives/build.tcl

all: $(RECTIFIER_CELLS:%=build/gds/%.gds) $(PRIMITIVE_CELLS:%=build/gds/%.gds)

$(RECTIFIER_CELLS:%=build/gds/%.gds): build/gds/%.gds: $(LIBRARY) $(RECTIFIER_SOURCES)
	mkdir -p build/gds build/mag
	rm -f build/mag/$*.mag build/gds/$*.gds
	CELL=$* $(MAGIC) cells/rectifier/build.tcl </dev/null >build/$*.magic.log 2>&1 || (cat build/$*.magic.log; exit 1)
	test -s build/gds/$*.gds

# rect16 redraws rect8 into build/mag, so the builds that share it run one at a time
build/gds/rect16.gds: build/gds/rect8.gds
build/gds/rect8_nvt.gds: build/gds/rect16.gds

$(PRIMITIVE_CELLS:%=build/gds/%.gds): build/gds/%.gds: $(LIBRARY) $(PRIMITIVE_SOURCES)
	mkdir -p build/gds build/mag
	rm -f build/gds/$*.gds
	CELL=$* $(MAGIC) cells/primitives/build.tcl </dev/null >build/$*.magic.log 2>&1 || (cat build/$*.magic.log; exit 1)
	test -s build/gds/$*.gds

# kit device cells of equal sizes are shared in build/mag, so every build
# waits for the one before it
PREVIOUS := build/gds/rect8_nvt.gds
$(foreach cell,$(PRIMITIVE_CELLS),$(eval build/gds/$(cell).gds: | $(PREVIOUS))$(eval PREVIOUS := build/gds/$(cell).gds))

test: all
	tclsh tests/run.tcl

# the bench tests that run the tile (tests/bench_sim.test) need the layouts
unit: all
	tclsh tests/run.tcl -unit

signoff: all
	signoff run signoff/rectifier.toml
	signoff run signoff/primitives.toml
	signoff run signoff/chopper.toml

sizing:
	tclsh cells/rectifier/sizing.tcl

# sizing study on extracted tiles (doc/sizing-study.md), outside CI; JOBS runs at once
JOBS ?= 6
sizing-study:
	tclsh cells/rectifier/study/study.tcl -jobs $(JOBS) $(CANDIDATES)

# second simulations of one candidate's rect8 and rect16 figures at ss_cold
sizing-check:
	tclsh cells/rectifier/study/study.tcl -check -jobs 2 $(CANDIDATE)

# operating points of the short benches (doc/rectifier.md, "Benches"), outside CI;
# writes cells/rectifier/op/*.op
op: all
	tclsh cells/rectifier/study/op.tcl -jobs $(JOBS)

# long free runs from below and above the stored point of rect8 at ss_cold
# and 860 MHz (design review R4), outside CI: 100 us each
bracket: all
	tclsh cells/rectifier/study/bracket.tcl drive rect8 ss_cold 860e6 86000

# long held runs at the held proof's bound and as far above the held state
# (design review R4), rect8 and rect16 at ss_cold and 860 MHz, outside CI
bound: all
	tclsh cells/rectifier/study/bound.tcl rect8 860e6 & \
	tclsh cells/rectifier/study/bound.tcl rect16 860e6; wait

# floors of the held proof (80 against 320 steps a cycle) at ss_cold and
# the noise floor of the free start of rect16 at tt, outside CI
floor: all
	tclsh cells/rectifier/study/floor.tcl drive-held rect8 860e6 & \
	tclsh cells/rectifier/study/floor.tcl drive-held rect16 860e6 & \
	tclsh cells/rectifier/study/floor.tcl drive rect16 tt 860e6; wait

# start-up from a discharged state at tt and ss_cold, 860 MHz, outside CI;
# three runs at once, folders and results in build/settle/
settle: all
	tclsh cells/rectifier/study/settle.tcl all -jobs 3

# crossings of the rows at the corners CI does not run, outside CI;
# three runs at once, points, states and results in build/crossings/
crossings: all
	tclsh cells/rectifier/study/crossings.tcl -jobs 3

# schematic run behind the starting sizes (doc/sizing-start.md), outside CI
start:
	mkdir -p build/start
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/start/.spiceinit
	cd build/start && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/cells/rectifier/benches/start_ss_cold.sp

# short sizing study of rect8_nvt on extracted tiles (doc/rectifier.md), outside CI
nvt-study: all
	tclsh cells/rectifier/study/nvt.tcl -jobs $(JOBS) $(CANDIDATES)

# threshold of the native diode against its source level at ss, -40 C (doc/rectifier.md), outside CI
nvt-body:
	mkdir -p build/nvt-body
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/nvt-body/.spiceinit
	cd build/nvt-body && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/cells/rectifier/benches/nvt_body.sp

# second checks of the primitive benches, the chopper's design inputs from
# the standard cells, and the bench rows at the six crossings
# (doc/primitives.md), outside CI
primitives-checks: all
	tclsh cells/primitives/benches/checks.tcl all

# branch headroom at five corners, the power-up settling and the CPU cost of
# one amp run of chopper_amp on its schematic (doc/chopper.md), outside CI
chopper-headroom:
	tclsh cells/chopper/benches/study.tcl headroom

powerup:
	tclsh cells/chopper/benches/study.tcl powerup

chopper-cost:
	tclsh cells/chopper/benches/study.tcl cost

# the static_clock fault's 30 samples beside their input pairs' offsets, from
# the last signoff run of the chopper, outside CI
chopper-fault:
	tclsh cells/chopper/benches/study.tcl fault

# known inputs through the amp bench's code on one mismatch sample, and the
# same sample at a finer step and reltol (doc/chopper.md), outside CI; reads
# the primitives' mim run, so signoff/primitives.toml must have run
known-input:
	tclsh cells/chopper/benches/known.tcl

clean:
	rm -rf build

.PHONY: all test unit signoff sizing sizing-study sizing-check op bracket bound floor settle start nvt-study nvt-body crossings primitives-checks chopper-headroom powerup chopper-cost known-input chopper-fault clean

CONFIG = signoff/pellogfilter.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR = /tmp
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test function sweep oplist crossings picture clean

all: build/plf_seq.sp build/gds/plf_core.gds

include rtl/seq.mk

# CORE LAYOUT
# Magic runs the script in batch and carries on after a Tcl error, so the old GDS is removed
# first and the target fails when none is written.
build/gds/plf_core.gds: layout/plf_core.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plf_core.tcl < /dev/null > build/plf_core_layout.log 2>&1
	test -f $@ || { grep -i error build/plf_core_layout.log; exit 1; }

# The layout picture for the README, committed.
picture: build/gds/plf_core.gds
	$(PYTHON_EXE) layout/picture.py build/gds/plf_core.gds doc/plf_core_layout.png

# TESTS
# The Tcl tests, then every configuration in signoff/. All run, and the target fails if any fails.
test: all
	tclsh tests/all.tcl; tests=$$?; run=0; \
	for config in $(CONFIGS); do signoff run $$config || run=1; done; \
	exit $$((tests || run))

# MAIN JOB
function: all
	signoff sim $(CONFIG) function --corner tt

# FIXED CODES
# fc against code at tt, then the codes nearest 16 kHz and 4 kHz into benches/settings.sp.
sweep: all
	mkdir -p build
	signoff sim $(CONFIG) sweep --corner tt --samples 0
	tclsh benches/settings.tcl build/signoff/pellogfilter.sim.sweep/spec/sweep/tt/post.log > build/settings.sp
	mv build/settings.sp benches/settings.sp

# OPERATING POINT AT THE SLOW COLD CORNER
oplist: all
	signoff sim $(CONFIG) oplist --corner ss_cold

# CROSSED CORNERS
# The block runs at the crossings that the specification's ranges allow, once, outside CI.
crossings: all
	mkdir -p build
	for corner in ss_cold_res_low ff_hot_res_high ff_hot_low_supply ss_cold_high_supply; do \
	    signoff sim runs/crossings.toml inbias_temp tune thd --corner $$corner --samples 0; \
	done 2>&1 | tee build/crossings.log

clean:
	rm -rf build

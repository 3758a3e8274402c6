CONFIG = signoff/pellogfilter.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR = /tmp

.PHONY: all test function sweep oplist crossings clean

all: build/plf_seq.sp

include rtl/seq.mk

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

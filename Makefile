CONFIG = signoff/pellogfilter.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR = /tmp
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
comma = ,

.PHONY: all test function sweep oplist crossings drift deviation picture datasheet clean

all: build/plf_seq.sp build/gds/plf_core.gds build/function_clock.sp build/wake_high_clock.sp \
     build/wake_low_clock.sp

include rtl/seq.mk
include flow/flow.mk

# CLOCKS OF THE LONG CLOCKED BENCHES
# Each deck's clock, with inner edge points while the sequencer acts, from its count and wake
# edge. The short supply and power-down records keep benches/clock.sp.
build/%_clock.sp: benches/%.sp benches/clock.tcl
	mkdir -p build
	tclsh benches/clock.tcl $< > $@.tmp
	mv $@.tmp $@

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
# The block runs at the crossings that the specification's ranges allow, once, outside CI,
# then one table of their figures in build/crossings.txt. The clocked benches run on a line
# of their own, each held to its 12 minutes. A missed row, a missing figure or the missing
# bias-start deck fails the target after the table is written.
# CROSSING_JOBS sets the runs at once.
CROSSINGS = ss_cold_res_low,ff_hot_res_high,ff_hot_low_supply,ss_cold_high_supply,ff_cold_high_supply
CROSSING_BENCHES = inbias_temp,tune,thd,noise,powerdown,core_states
CROSSING_JOBS ?= 2
CROSSING_CLOCKED = sequencer,sequencer_top,function,wake_high,wake_low

crossings: all
	mkdir -p build
	status=0; \
	signoff sim runs/crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings > build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; \
	if [ -f benches/bias_start.sp ]; then \
	    signoff sim runs/crossings.toml bias_start --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	        --out build/crossings_bias_start > build/crossings_bias_start.log 2>&1 || status=1; \
	    cat build/crossings_bias_start.log; \
	else \
	    echo "crossings: FAILED, benches/bias_start.sp is missing, so the bias start was not run" >&2; \
	    rm -rf build/crossings_bias_start; \
	    status=1; \
	fi; \
	signoff sim runs/crossings.toml $(subst $(comma), ,$(CROSSING_CLOCKED)) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings_clocked > build/crossings_clocked.log 2>&1 || status=1; \
	cat build/crossings_clocked.log; \
	tclsh measure/crossings.tcl $(CROSSINGS) $(CROSSING_BENCHES),bias_start,$(CROSSING_CLOCKED) \
	    build/crossings/spec build/crossings_bias_start/spec build/crossings_clocked/spec > build/crossings.txt || status=1; \
	cat build/crossings.txt; \
	exit $$status

# BUFFER DEVIATION
# A PMOS source follower against the core's flipped follower on the b1 load, at ss_cold and
# 1.62 V, once, outside CI.
deviation:
	mkdir -p build
	signoff sim runs/deviation.toml pmos_follower --corner ss_cold > build/deviation.log 2>&1; \
	status=$$?; cat build/deviation.log; exit $$status

# DRIFT
# fc at the two fixed codes from -40 to 85 C at tt and 1.8 V, once, outside CI. The 27 C
# reference is interpolated between the runs at 10 and 35 C.
DRIFT_RUNS = build/signoff/drift.sim.drift/spec/drift

drift:
	mkdir -p build
	signoff sim runs/drift.toml drift --corner tt_m40,tt_m15,tt_10,tt_35,tt_60,tt_85 -j 2
	tclsh measure/drift.tcl table \
	    -40 $(DRIFT_RUNS)/tt_m40/post.log -15 $(DRIFT_RUNS)/tt_m15/post.log \
	    10 $(DRIFT_RUNS)/tt_10/post.log 35 $(DRIFT_RUNS)/tt_35/post.log \
	    60 $(DRIFT_RUNS)/tt_60/post.log 85 $(DRIFT_RUNS)/tt_85/post.log > build/drift.txt
	cat build/drift.txt

# DATASHEET
# The benches that the plots need, at tt on the extracted core, then the plots into doc/.
# The runs' figures are in build/datasheet/sim.log.
DATASHEET_BENCHES = tune sweep noise wake_high

datasheet: all
	command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	mkdir -p build/datasheet
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner tt --samples 0 -j 2 --out build/datasheet/runs \
	    > build/datasheet/sim.log 2>&1; status=$$?; cat build/datasheet/sim.log; exit $$status
	tclsh doc/plots.tcl build/datasheet/runs build/datasheet/plots doc

clean:
	rm -rf build

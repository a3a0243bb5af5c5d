SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl sim test tcltest signoff noise_groups build_noise_groups comparator block clean

all: rtl

# LOGIC FOR D_COSIM
rtl: build/rtl/sika_cal

build/rtl/sika_cal: rtl/sika_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# NOISE GROUPS
# The noise bench's quiet lists, written from benches/hold.inc and the cells.
# noise_groups renews the committed copy; signoff's rebuilt check compares
# it with a fresh one in build/noise.
noise_groups:
	rm -rf benches/noise
	tclsh tcl/noise_groups.tcl benches/noise

build_noise_groups:
	rm -rf build/noise
	tclsh tcl/noise_groups.tcl build/noise

# MAIN JOB
sim: rtl
	$(SIGNOFF) sim signoff/sika_track.toml sine --corner tt

# TESTS AND SIGN-OFF
test: rtl tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: rtl build_noise_groups
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit $$?; \
	done

# BLOCK BENCHES
comparator:
	tclsh tcl/block.tcl sika_comparator ss_cold

block:
	@test -n "$(CELL)" || { echo "usage: make block CELL=sika_ota CORNER=tt"; exit 2; }
	tclsh tcl/block.tcl $(CELL) $(CORNER)

clean:
	rm -rf build

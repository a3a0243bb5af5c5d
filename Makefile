SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl sim test tcltest signoff noise_groups build_noise_groups comparator block crossings layout extract layout_png model-spectrum logic flow supply-split area ph1d-sweep plots datasheet run-time trim-coverage offset-drift offset-split offset-drift-sweep clean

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
sim: rtl extract
	$(SIGNOFF) sim signoff/sika_track.toml sine --corner tt

# TESTS AND SIGN-OFF
test: rtl tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: rtl build_noise_groups extract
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

# CROSSING CORNERS
# Every block bench and calibrate at the four crossings, three runs at a time
crossings: rtl extract
	tclsh tcl/crossings.tcl build/crossings/results.txt 3

# LAYOUT
# The drawn cells, each by Magic from the kit's generators, and their pictures
DRAWN ?= sika_ota sika_sampler sika_bootswitch
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	    rm -f build/layout/$$cell.gds; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	    test -s build/layout/$$cell.gds || { echo "layout: no GDS for $$cell (build/layout/$$cell.log)"; exit 1; }; \
	done

# Magic's netlist of each drawn cell with the fingers of each device merged
# back into one, which every bench simulates in place of the
# one-device-a-finger extraction
extract: layout
	@for cell in $(DRAWN); do \
	    $(SIGNOFF) extract -D merged= --out build/extracted/log signoff/$$cell.toml || exit $$?; \
	    tclsh tcl/merge_fingers.tcl build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit $$?; \
	done

layout_png: layout
	@for cell in $(DRAWN); do \
	    $${PYTHON_EXE:-python3} layout/png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit $$?; \
	done

# LOGIC BENCH AND FLOW
logic:
	tclsh tcl/logic.tcl

flow:
	tclsh tcl/flow.tcl

# SUPPLY CURRENT AND AREA
# Each block's supply current from one calibrate run at tt, and each
# block's area, for the datasheet
supply-split: rtl extract
	tclsh tcl/supply_split.tcl build/supply doc/supply_by_block.txt

area: layout
	tclsh tcl/area_estimate.tcl build/area doc/area.txt

# TRIM COVERAGE
# The offset before calibration against the trim range of the same mismatch
# draws, 100 samples at tt and ff_cold, three runs at a time
trim-coverage: extract
	tclsh tcl/trim_coverage.tcl build/trim_coverage doc/trim_coverage.txt

# CALIBRATION OVER TEMPERATURE
# The drift bench on ten mismatch draws at ss and ff, each held at -40 C and
# at 105 C: the code that the search finds at each end and the offset with
# the other end's code (doc/offset_drift.txt). CALIBRATE_RUN names a
# sign-off run whose calibrate codes the derived ones are compared with.
# offset-split then splits the ss draws' temperature dependence among the
# offset's sources (doc/offset_split.txt).
offset-drift: extract
	tclsh tcl/offset_drift.tcl build/offset_drift doc/offset_drift.txt $(if $(CALIBRATE_RUN),-run $(CALIBRATE_RUN))

offset-split:
	tclsh tcl/offset_split.tcl build/offset_drift doc/offset_split.txt -process ss

# The same bench on 100 draws at ss and ff, six runs at a time
# (doc/offset_drift_100.txt)
offset-drift-sweep: extract
	tclsh tcl/offset_drift.tcl build/offset_drift_100 doc/offset_drift_100.txt -samples 100 -parallel 6

# MODEL
# The model over 1024 coherent samples at each corner, with the parameters
# that the model bench of a sign-off run fitted there
RUN ?= build/signoff/sika_track
model-spectrum: rtl
	tclsh tcl/model_spectrum.tcl $(RUN) doc/model_spectrum.txt

# DATASHEET
# PH1D's fall swept at tt on copies of signoff's sine deck, three runs at a
# time; the datasheet's figures and tables from the data of a named
# sign-off run
GNUPLOT = command -v gnuplot >/dev/null || apt-get install -y -q --no-install-recommends gnuplot-nox

ph1d-sweep: rtl extract
	$(GNUPLOT)
	tclsh tcl/ph1d_sweep.tcl build/ph1d doc/ph1d_sweep.txt

plots:
	$(GNUPLOT)
	tclsh tcl/plot_data.tcl $(RUN) doc/plots
	gnuplot doc/plots/sine_spectrum.gp
	gnuplot doc/plots/settling_step.gp
	gnuplot doc/plots/offset_histogram.gp
	gnuplot doc/plots/ph1d_sweep.gp

datasheet:
	tclsh tcl/corner_table.tcl $(RUN) doc/datasheet.md

# Each bench's runs of a sign-off run, as the README's run-time table
# counts them
run-time:
	tclsh tcl/run_time.tcl $(RUN)

clean:
	rm -rf build

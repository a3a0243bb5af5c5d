# Model bench: its first runs

The model bench's first runs at one corner (2026-12-24) stopped before they printed a figure, twice.

## The logic's include was left out

The bench writes each deck it runs with the corner's header and cells after the title, and writes the project's own includes into the deck, since the deck runs in a folder of its own. The first cut did not write in the logic's include, `.include $ROOT/rtl/sika_cal_cosim.spice`, so the sine deck's record had no sika_cal and stopped.

Fix: every include under the project's root is written in (the leaf cells' files aside, which the corner's netlist holds), and the compiled logic is linked into the run folder and named by a relative path, because ngspice lowers the case of a path in sim_args (tcl/model.tcl, model::start).

## The trim sweep lost its vectors

The trim-code sweep ran an operating point for each code and read the supply from the first one. Every `op` makes a new plot, and the vectors of the last plot are gone from the new one, so the second code's DAC levels came out as "no such vector" and the sweep stopped.

Fix: the supply is kept in a variable after the first operating point (benches/model/trim.sp). The next run at ss_hot printed all nine codes, a trim step of 0.552 mV, and an error of 0.248 mV against the transistor record.

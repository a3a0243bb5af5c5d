# A hand-written configuration for tests/block.test: one drawn cell whose
# extracted netlist is built, one whose netlist is missing
[library]
cells = ["built", "missing", "plain"]
schematic = "tests/cases/cell_files/{cell}.spice"

[[cell]]
name = "built"
layout = "build/none.gds"
extracted = "tests/cases/cell_files/built_merged.spice"

[[cell]]
name = "missing"
layout = "build/none.gds"
extracted = "tests/cases/cell_files/missing_merged.spice"

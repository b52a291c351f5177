include = "limits.toml"

[library]
cells = ["double_tail"]
layout = "build/layout/double_tail.mag"
schematic = "build/netlist/double_tail.spice"
extracted = "own.spice"

[[bench]]
name = "decision"
deck = "benches/decision.sp"
may_fail = ["cross0", "drop0"]

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[fault]]
name = "ring_gap"
patch = "tests/faults/ring_gap.patch"
build = "make layout"
command = "make check-layout"
says = "ring: FAIL, open"

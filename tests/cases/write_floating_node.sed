# crave8t write bench with a node that only a capacitor ties to Q
# Use: sed -f tests/cases/write_floating_node.sed build/benches/write.spice
# No operating point exists but the transient fallback's, which the bench deselects, so the run must fail.
/^\.nodeset /a cfloat xdut.q floating 1f

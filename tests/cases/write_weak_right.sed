# crave8t with the right access device narrowed from 1.5 um to 1.0 um, a cell that is harder to write on the right
# Use: sed -f tests/cases/write_weak_right.sed build/netlist/crave8t.spice
/^XMAR /s/ W=[0-9.]* / W=1.0 /

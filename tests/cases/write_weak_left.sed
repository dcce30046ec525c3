# crave8t with the left access device narrowed from 1.5 um to 1.0 um, a cell that is harder to write on the left
# Use: sed -f tests/cases/write_weak_left.sed build/netlist/crave8t.spice
/^XMAL /s/ W=[0-9.]* / W=1.0 /

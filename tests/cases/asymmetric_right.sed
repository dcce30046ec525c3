# crave8t with the right pull-down narrowed to minimum size, a deliberately asymmetric cell
# Use: sed -f tests/cases/asymmetric_right.sed build/netlist/crave8t.spice
/^XMNR /s/ L=[0-9.]* W=[0-9.]* / L=0.15 W=0.42 /

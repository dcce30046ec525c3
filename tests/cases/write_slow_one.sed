# crave8t with the left pull-up lengthened from 0.25 um to 1.0 um, so that Q rises slowly in a write of 1
# Use: sed -f tests/cases/write_slow_one.sed build/netlist/crave8t.spice
/^XMPL /s/ L=[0-9.]* / L=1.0 /

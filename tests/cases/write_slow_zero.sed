# crave8t with the right pull-up lengthened from 0.25 um to 1.0 um, so that QB rises slowly in a write of 0
# Use: sed -f tests/cases/write_slow_zero.sed build/netlist/crave8t.spice
/^XMPR /s/ L=[0-9.]* / L=1.0 /

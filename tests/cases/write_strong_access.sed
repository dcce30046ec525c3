# crave8t with access devices of 8.0/0.15 and pull-downs of 0.42/2.0, whose low node the access device lifts by about 105 mV at tt
# Use: sed -f tests/cases/write_strong_access.sed build/netlist/crave8t.spice
# The cell still holds its data, so the bench must accept it, where a window of 20% of VDD refused it.
/^XMA[LR] /s/ L=[0-9.]* W=[0-9.]* / L=0.15 W=8.0 /
/^XMN[LR] /s/ L=[0-9.]* W=[0-9.]* / L=2.0 W=0.42 /

# crave8t read bench with the .ic of one unselected cell of column B left out
# Use: sed -f tests/cases/read_ic_missing.sed build/benches/read.spice
# xb9 settles wherever the operating point lands, which for a balanced latch is near its metastable point, and the bench must refuse the run.
/^\.ic v(xb9\.q)=/d

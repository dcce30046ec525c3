# crave8t write bench with its starting state set by .ic alone
# Use: sed -f tests/cases/write_ic_only.sed build/benches/write.spice
# .ic does not act in .dc, so the sweeps start where the operating point lands, the metastable point of the
# symmetric schematic cell, and the bench must refuse the run.
s/^\.nodeset /.ic /

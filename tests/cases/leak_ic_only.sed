# crave8t leak bench with its states set by .ic alone
# Use: sed -f tests/cases/leak_ic_only.sed build/benches/leak.spice
# .ic does not act in .op, so both cells settle at the metastable point and the bench must refuse the run.
s/^\.nodeset /.ic /

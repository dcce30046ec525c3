# crave8t write bench whose first sweep starts with Q low instead of Q high
# Use: sed -f tests/cases/write_wrong_state.sed build/benches/write.spice
# The cell is already written, so the bench must refuse the run at its state check.
s/^\(\.param vdd=[^ ]*\) qstart=1 /\1 qstart=0 /

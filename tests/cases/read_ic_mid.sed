# crave8t read bench with one unselected cell of column A started at mid-rail
# Use: sed -f tests/cases/read_ic_mid.sed build/benches/read.spice
# xa5 starts with Q and QB at VDD/2, so it is not holding its data when RBL is read and the bench must refuse the run.
s/^\.ic v(xa5\.q)=.*/.ic v(xa5.q)={vdd \/ 2} v(xa5.qb)={vdd \/ 2}/

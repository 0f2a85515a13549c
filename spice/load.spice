* Differential output load
.subckt load outp outn gain0 gain1 vdd vss

* 2.2 kohm across the outputs, carries no DC
xrl outp outn vss sky130_fd_pr__res_high_po w=1.41 l=8.5 m=1

.ends load

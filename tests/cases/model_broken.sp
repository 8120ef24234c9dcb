bursthold model test case: a deck that names a subcircuit nobody defines
vdd vdd 0 1.2
xmissing vdd 0 no_such_cell
.tran 1n 10n
.control
run
wrdata broken.txt v(vdd)
quit
.endc
.end

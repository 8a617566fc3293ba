twopass test: a call of a missing subcircuit
V1 in 0 1
X1 in out nowhere
R2 out 0 1k
.control
op
.endc
.end

twopass test: a divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
print v(out)
.endc
.end

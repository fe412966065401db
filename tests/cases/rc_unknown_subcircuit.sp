RC ladder with an unknown subcircuit
v1 a 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 a b 1k
x1 b 0 nothere
.tran 10p 100n
.end

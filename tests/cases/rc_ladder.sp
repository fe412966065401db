two-section RC ladder
v1 a 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 a b 1k
c1 b 0 1p
r2 b c 1k
c2 c 0 1p
.tran 10p 100n
.end

* diode clamp whose iterations fail for a negative k
.param k=1
v1 in 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 in a 1k
b1 a 0 i = 'k' * 1e-12 * (exp(v(a) * 100) - 1)
c1 a 0 1p
.option noinit itl4=5

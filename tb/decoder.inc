* Bench decoder: a number on node value to six logic levels, each behind 1 kohm
.subckt decoder value b0 b1 b2 b3 b4 b5 level=1.2
bs0 s0 0 v = {level} * (floor(v(value) / 1 + 0.5e-3) - 2 * floor(v(value) / 2 + 0.5e-3))
bs1 s1 0 v = {level} * (floor(v(value) / 2 + 0.5e-3) - 2 * floor(v(value) / 4 + 0.5e-3))
bs2 s2 0 v = {level} * (floor(v(value) / 4 + 0.5e-3) - 2 * floor(v(value) / 8 + 0.5e-3))
bs3 s3 0 v = {level} * (floor(v(value) / 8 + 0.5e-3) - 2 * floor(v(value) / 16 + 0.5e-3))
bs4 s4 0 v = {level} * (floor(v(value) / 16 + 0.5e-3) - 2 * floor(v(value) / 32 + 0.5e-3))
bs5 s5 0 v = {level} * (floor(v(value) / 32 + 0.5e-3) - 2 * floor(v(value) / 64 + 0.5e-3))
r0 s0 b0 1k
r1 s1 b1 1k
r2 s2 b2 1k
r3 s3 b3 1k
r4 s4 b4 1k
r5 s5 b5 1k
.ends decoder

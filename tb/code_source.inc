* code as a number, each bit decoded to a logic level and fed through 1 kohm
vcode code_n 0 63
bcode0 c0_s 0 v = {vdd} * (floor(v(code_n) / 1 + 0.5e-3) - 2 * floor(v(code_n) / 2 + 0.5e-3))
bcode1 c1_s 0 v = {vdd} * (floor(v(code_n) / 2 + 0.5e-3) - 2 * floor(v(code_n) / 4 + 0.5e-3))
bcode2 c2_s 0 v = {vdd} * (floor(v(code_n) / 4 + 0.5e-3) - 2 * floor(v(code_n) / 8 + 0.5e-3))
bcode3 c3_s 0 v = {vdd} * (floor(v(code_n) / 8 + 0.5e-3) - 2 * floor(v(code_n) / 16 + 0.5e-3))
bcode4 c4_s 0 v = {vdd} * (floor(v(code_n) / 16 + 0.5e-3) - 2 * floor(v(code_n) / 32 + 0.5e-3))
bcode5 c5_s 0 v = {vdd} * (floor(v(code_n) / 32 + 0.5e-3) - 2 * floor(v(code_n) / 64 + 0.5e-3))
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k

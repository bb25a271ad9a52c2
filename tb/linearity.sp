* Joitrim linearity: DC trim search, then all 64 codes at the found trim
.include tb/dc_fixture.inc

.control
.include tb/trim_search.inc

shell rm -f linearity.txt
alter vforce dc = 1.0
let code = 0
while code < 64
.include tb/apply_code.inc
  op
  let isink = -i(vforce)
  echo "$&code $&isink" >> linearity.txt
  let code = code + 1
end
.endc
.end

* code sources from the vector code
let rest = code
let bit = 0
while bit < 6
  let level = (rest - 2 * floor(rest / 2)) * vlogic
  alter vc$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

sika_track trim sweep: the held output at every trim code, in normal mode
.include $ROOT/benches/hold.inc

* HOLD LOOP CLOSED
rjoinp topp ota_inn 1
rjoinn topn ota_inp 1
cjoincm cmfb cmctl 1

.control
op
let supply = v(vdd)
set supply = "$&supply"

* CODE SWEEP
* Every eighth code and both ends. Each code's bits are set on the DAC's
* inputs, and each operating point starts from the last. Every op makes a
* new plot, where the vectors of the last are gone, so the supply is kept
* in a variable.
shell rm -f trim.txt
foreach code 0 8 16 24 32 40 48 56 63
  let rest = $code
  let bit = 0
  while bit < 6
    let level = $supply * (rest - 2 * floor(rest / 2))
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let vd = v(outp) - v(outn)
  echo "$code $&vd" >> trim.txt
end
.endc
.end

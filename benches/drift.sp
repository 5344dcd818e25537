* drift after the search replayed at DC

.include $ROOT/benches/dc_rig.spice

Vvdd vdd 0 {vdd}

.control


* replay the search: a bit is kept while va stays above vb
op
let level = v(code4)
set high = "$&level"
set code = 0
foreach bit 4 3 2 1 0
  alter vcode$bit dc = $high
  op
  let above = v(va) - v(vb)
  let weight = 2^$bit
  if above > 0
    let trial = $code + weight
    set code = "$&trial"
  else
    alter vcode$bit dc = 0
  end
  echo "bit $bit: va - vb = $&above V"
end
echo "trim_code = $code"

* sweep temperature with the code held
dc temp 105 -40 -5
write drift.raw v(vref)
.endc
.end

katslope model parameters: kat_buffer alone over temperature

* SUPPLY AND BIAS
* The bias follows the core's IBB against temperature, as fitted from the
* core-loop run of the same code (bias_i0, bias_tc1, bias_tc2 from
* benches/model.tcl).
* The bias has a supply of its own, so that Vvdda carries the buffer's current alone.
Vvdda vdda 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Bbias bias_supply ib I = {bias_i0} * (1 + {bias_tc1} * (temper - 27) + {bias_tc2} * (temper - 27) * (temper - 27))

* INPUT, FOLLOWER AND LOAD
* Iextra draws a further 20 uA for the output resistance.
Vinp inp 0 1.0
Xbuffer vdda 0 inp out out ib kat_buffer
Vload out load 0
Rload load 0 50k
Cload out 0 10p
Iextra out 0 0

.option klu reltol=1e-5

.control
set strict_errorhandling
optran 1 1 1 0 1u 0
foreach input 0.9 1.0 1.1
  alter vinp dc = $input
  dc temp -40 125 5
  let offset = v(out) - v(inp)
  let load = i(vload)
  let supply = -i(vvdda)
  wrdata buffer_input{$input}.txt offset load supply
  destroy all
end
alter vinp dc = 1.0
alter iextra dc = 20u
dc temp -40 125 5
let offset = v(out) - v(inp)
let load = i(vload)
wrdata buffer_loaded.txt offset load
.endc
.end

kat_ladder ratio: R3 tap resistance over R1a resistance at code 8

* CORE CURRENTS AT 27 C
* At code 8 the taps set VOUT(27 C) = 1.00 V from VBE/R1 + dVBE/R2 with R1 of
* 379 units, R2 of 20 and R3 to the tap of 224 (594.95 Ohm a unit). That takes
* VBE = 0.673 V and dVBE = 53.8 mV, so R1a and R1b each carry 2.98 uA and IR3
* carries their sum with the R2 share, 7.50 uA.
Iva 0 va dc 2.98u
Ivb 0 vb dc 2.98u
Iir3 0 ir3 dc 7.50u

* CODE 8
Vhigh high 0 {vdd}
Xdut 0 va vb ir3 vtap 0 0 0 0 0 0 0 high 0 0 0 0 0 0 0 0 kat_ladder

* SOLVER
* The extracted ladder carries over 20,000 coupling capacitors, and with the
* default solver the operating point did not finish in ten minutes.
.option klu

.control
set strict_errorhandling
* no transient fallback for the operating point
optran 1 1 1 0 1u 0
op
let ratio = (v(vtap)/7.50u)/(v(va)/2.98u)
let r1a_kohm = v(va)/2.98u/1k
let r3_tap_kohm = v(vtap)/7.50u/1k
echo "tap_ratio = $&ratio"
echo "r1a_kohm = $&r1a_kohm"
echo "r3_tap_kohm = $&r3_tap_kohm"
.endc
.end

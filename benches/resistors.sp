katslope resistors: temperature coefficient and noise of one unit of each type
.lib cornerRES.lib res_typ

* UNITS
* rsil 0.5/42.035, rppd 1/2 and rhigh 3/1.14 are each 584 Ohm at 27 C, the
* ladder unit. Each carries 5 uA, the core branch current, from a current
* source, which adds no noise, so the noise at its top node is its own.
Irsil 0 top_rsil dc 5u ac 1
Xrsil top_rsil 0 0 rsil w=0.5e-6 l=42.035e-6 m=1 b=0
Irppd 0 top_rppd dc 5u ac 1
Xrppd top_rppd 0 0 rppd w=1e-6 l=2e-6 m=1 b=0
Irhigh 0 top_rhigh dc 5u ac 1
Xrhigh top_rhigh 0 0 rhigh w=3e-6 l=1.14e-6 m=1 b=0

* THERMOMETER
* The control language gives no simulation temperature, which 4kTR needs, so
* it is read from this resistor's instance.
Rthermometer thermometer 0 1k

* KLU breaks .noise, so this deck keeps the default solver.
.control
* no transient fallback for the operating point
optran 1 1 1 0 1u 0

* TEMPERATURE COEFFICIENTS
* Least-squares parabola through R(T), then its first and second order
* coefficients about 27 C. The grid is symmetric about its mean, so the
* centred linear and quadratic terms are orthogonal.
dc temp -40 125 5
let temperature = "temp-sweep"
let centred = temperature - mean(temperature)
let square = centred*centred - mean(centred*centred)
let at27 = 27 - mean(temperature)
foreach type rsil rppd rhigh
  let resistance = v(top_$type)/5u
  let linear = mean(centred*resistance)/mean(centred*centred)
  let quadratic = mean(square*resistance)/mean(square*square)
  let r27 = mean(resistance) + linear*at27 + quadratic*(at27*at27 - mean(centred*centred))
  let tc1 = 1e6*(linear + 2*quadratic*at27)/r27
  let tc2 = 1e6*quadratic/r27
  echo "tc1_ppm_$type = $&tc1"
  echo "tc2_ppm_$type = $&tc2"
end

* NOISE AGAINST 4kTR
* The thermal level is read at 10 MHz, where the flicker share is below
* 0.1 % for every type and the unit's own capacitance is still negligible.
* The flicker corner is where the spectrum falls to twice 4kTR, found by
* log-log interpolation between the two points around it.
foreach type rsil rppd rhigh
  op
  let resistance = v(top_$type)/5u
  let kelvin = @rthermometer[temp] + 273.15
  let thermal = 4*boltz*kelvin*resistance
  set resistance = "$&resistance"
  set thermal = "$&thermal"
  noise v(top_$type) i$type dec 10 1 10meg
  setplot previous
  let resistance = $resistance
  let thermal = $thermal
  let last = length(onoise_spectrum) - 1
  let psd = onoise_spectrum*onoise_spectrum
  let excess = psd/thermal - 1
  let thermal_ratio = psd[last]/thermal
  let density_1hz = 1e9*onoise_spectrum[0]
  let density_thermal = 1e9*sqrt(thermal)
  echo "r_ohm_$type = $&resistance"
  echo "vn_1hz_nv_$type = $&density_1hz"
  echo "vn_4ktr_nv_$type = $&density_thermal"
  echo "thermal_ratio_10mhz_$type = $&thermal_ratio"
  let above = mean(excess gt 1)*length(excess) - 1
  if above < 0
    echo "Error: $type has no flicker corner above 1 Hz"
  else
    if above >= last
      echo "Error: $type has its flicker corner above 10 MHz"
    else
      let next = above + 1
      let low = excess[$&above]
      let high = excess[$&next]
      let f_low = real(frequency[$&above])
      let f_high = real(frequency[$&next])
      let corner = f_low*exp(ln(low)/(ln(low) - ln(high))*ln(f_high/f_low))
      echo "flicker_corner_hz_$type = $&corner"
    end
  end
end
.endc
.end

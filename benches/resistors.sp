katslope resistors: temperature coefficient and noise of one unit of each type
* Each unit carries 10 uA from an ideal current source, which adds no noise, so
* the noise at its top node is the resistor's own.

* UNITS
* rsil 0.5/80.2, rppd 1/4 and rhigh 2/1.435: about 1.1 kOhm each at 27 C, the ladder unit
Irsil 0 top_rsil dc 10u ac 1
Xrsil top_rsil 0 0 rsil w=0.5e-6 l=80.2e-6 m=1 b=0
Irppd 0 top_rppd dc 10u ac 1
Xrppd top_rppd 0 0 rppd w=1e-6 l=4e-6 m=1 b=0
Irhigh 0 top_rhigh dc 10u ac 1
Xrhigh top_rhigh 0 0 rhigh w=2e-6 l=1.435e-6 m=1 b=0

* THERMOMETER
* This ideal resistor is read only for the simulation temperature, which
* 4kTR needs and the control language does not otherwise give.
Rthermometer thermometer 0 1k

* KLU breaks .noise, so this deck keeps the default solver.
.control

* TEMPERATURE COEFFICIENT
* First-order coefficient of a least-squares line through R(T), relative to
* the line's value at 27 C.
dc temp -40 125 5
let temperature = "temp-sweep"
let temperature_mean = mean(temperature)
foreach type rsil rppd rhigh
  let resistance = v(top_$type)/10u
  let resistance_mean = mean(resistance)
  let slope = mean((temperature - temperature_mean)*(resistance - resistance_mean))/mean((temperature - temperature_mean)*(temperature - temperature_mean))
  let tc = 1e6*slope/(resistance_mean + slope*(27 - temperature_mean))
  echo "tc_ppm_$type = $&tc"
end

* NOISE AGAINST 4kTR
* The sweep runs from 1 Hz to 100 kHz in whole decades, so its first and last
* points are the two frequencies read.
foreach type rsil rppd rhigh
  op
  let resistance = v(top_$type)/10u
  let kelvin = @rthermometer[temp] + 273.15
  let thermal = 4*boltz*kelvin*resistance
  set resistance = "$&resistance"
  set thermal = "$&thermal"
  noise v(top_$type) i$type dec 10 1 100k
  setplot previous
  let last = length(onoise_spectrum) - 1
  let psd_low = onoise_spectrum[0]*onoise_spectrum[0]
  let psd_high = onoise_spectrum[last]*onoise_spectrum[last]
  let resistance = $resistance
  let thermal = $thermal
  echo "r_ohm_$type = $&resistance"
  if psd_high > 0
    let density_low = 1e9*onoise_spectrum[0]
    let density_high = 1e9*onoise_spectrum[last]
    let thermal_ratio = psd_high/thermal
    let flicker_ratio = psd_low/psd_high
    echo "vn_1hz_nv_$type = $&density_low"
    echo "vn_100khz_nv_$type = $&density_high"
    echo "thermal_ratio_$type = $&thermal_ratio"
    echo "flicker_ratio_$type = $&flicker_ratio"
  else
    echo "Error: $type makes no noise at 100 kHz, so its noise model is not loaded"
  end
end
.endc
.end

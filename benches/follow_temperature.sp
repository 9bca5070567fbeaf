* ==============================================================================
* follow_temperature.sp : resistor_temp from the simulation temperature
* ==============================================================================

* A row's temperature point moves .temp but not resistor_temp, so a bench
* that has such points includes this file ahead of its own control block,
* which then runs at the right body coefficient. The one-step transient with
* uic solves nothing and only reads the temperature.
btemperature  temperature 0  v = temper

.control
tran 1n 1n uic
let celsius = v(temperature)[0]
alterparam resistor_temp = $&celsius
reset
echo resistor_temp set to $&celsius C
.endc

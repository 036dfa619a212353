Unity-gain follower of opamp_nmos: start-up from a zero-volt supply

* solve with the KLU sparse solver, which halves the time on the extracted layout
.option klu

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vinp inp 0 dc {vcm}
xdut vdd 0 inp out out opamp_nmos
cload out 0 {cload}

* Every node starts at zero volts (uic), and the supply ramps to vdd in
* 10 us. The dc value of vdd serves the operating point only. startup_error is the output at 200 us against vcm, in percent of
* vcm, and startup_rest the same error of the operating point at full
* supply, which holds the systematic offset alone.
.control
* supply ramp
tran 10n 200u 0 50n uic
meas tran out_end find v(out) at=200u
meas tran out_early find v(out) at=100u
let startup_error = 100 * (out_end - v(inp)[0]) / v(inp)[0]
let startup_drift = 1000 * (out_end - out_early)
echo "startup_error = $&startup_error"
echo "startup_drift = $&startup_drift"

* operating point
op
let startup_rest = 100 * (v(out) - v(inp)) / v(inp)
echo "startup_rest = $&startup_rest"
.endc

.end

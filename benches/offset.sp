Unity-gain follower of opamp_nmos: input offset, one mismatch sample a run

* solve with the KLU sparse solver, which halves the time on the extracted layout
.option klu

vdd vdd 0 dc {vdd}
vinp inp 0 dc {vcm}
xdut vdd 0 inp out out opamp_nmos
cload out 0 {cload}

.control
* operating point
op

* print vout - vin in mV
let input_offset = (v(out) - v(inp)) * 1000
echo "input_offset = $&input_offset"
.endc

.end

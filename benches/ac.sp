Unity-gain follower of opamp_nmos: operating point, loop gain, supply rejection and noise

vdd vdd 0 dc {vdd} ac 0
vinp inp 0 dc {vcm} ac 0
xdut vdd 0 inp gate out opamp_nmos
cload out 0 {cload}

* The loop is broken at INN by double injection. The gate of the pair is a
* finite load against the output impedance of the second stage near the
* crossing, so a voltage injection alone reads the phase margin high.
* vgate reads the gate's share of the injected current directly, because
* near 1 Hz it is too small to take as the rest of one ampere.
vprobe out inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
vgate inn gate dc 0

.control
* operating point
op
let supply_current = -i(vdd) * 1e6
echo "supply_current = $&supply_current"

* voltage injection
alter vprobe acmag = 1
ac dec 40 1 1e9
set voltage_plot = $curplot
let tv = -v(out) / v(inn)

* current injection
* i(vprobe) flows from OUT to INN, so the current on into OUT is -i(vprobe).
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1e9
let ti = -i(vprobe) / i(vgate)

* loop gain
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_1hz find loop_db at=1
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
let dc_gain = gain_1hz
let unity_gain_freq = crossing_hz / 1e6
let phase_margin = 180 + crossing_phase
echo "dc_gain = $&dc_gain"
echo "unity_gain_freq = $&unity_gain_freq"
echo "phase_margin = $&phase_margin"

* keep the loop for plots
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_phase

* supply rejection
alter iprobe acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let psrr_1k = -db(v(out))
echo "psrr_1k = $&psrr_1k"

* input noise
alter vdd acmag = 0
noise v(out) vinp lin 1 10k 10k
let input_noise_10k = inoise_spectrum * 1e9
echo "input_noise_10k = $&input_noise_10k"
.endc

.end

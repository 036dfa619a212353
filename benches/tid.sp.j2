* tid: loop gain and operating point of {{ cell }} at every point of the threshold-shift grid
.include "{{ header }}"
.include "{{ netlist }}"

* solve with the KLU sparse solver, which halves the time on the extracted layout
.option klu

* unity-gain follower, loop broken at INN as in the ac bench
vdd vdd 0 dc {vdd} ac 0
vinp inp 0 dc {vcm} ac 0
xdut vdd 0 inp gate out {{ cell }}
cload out 0 {cload}
vprobe out inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
vgate inn gate dc 0

.control
set numdgt = 10
{% for point in points %}
* shift point {{ point.key }}: nfet {{ "%g" % (point.dvn * 1000) }} mV, pfet {{ "%g" % (point.dvp * 1000) }} mV
{% for source in sources %}
alter {{ source.device() }} dc = {{ point.shift(source.kind) }}
{% endfor %}

* solve, and read in a plot of its own, where each let is quicker than in the op plot
op
set op_plot = $curplot
setplot new

* read the shifts back
{% for source in sources %}
let value = @{{ source.device() }}[dc]
echo source_value {{ point.key }}:{{ source.device() }} $&value
let value = {$op_plot}.v({{ source.shifted }}){{ " - {$op_plot}.v(%s)" % source.gate if source.gate != "0" else "" }}
echo gate_shift {{ point.key }}:{{ source.device() }} $&value
{% endfor %}

* read the operating point
let value = -{$op_plot}.i(vdd)
echo point_value {{ point.key }}:supply_current $&value
{% for sensor in sensors %}
let value = {$op_plot}.i({{ sensor }})
echo sensor_current {{ point.key }}:{{ sensor }} $&value
{% endfor %}
{% for device, quantity in probes %}
let value = @{{ device }}[{{ quantity }}]
echo finger_{{ quantity }} {{ point.key }}:{{ device }} $&value
{% endfor %}

* voltage injection
alter vprobe acmag = 1
ac dec 40 1 1e9
set voltage_plot = $curplot
let tv = -v(out) / v(inn)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1e9
let ti = -i(vprobe) / i(vgate)
alter iprobe acmag = 0

* loop gain
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_1hz find loop_db at=1
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
let value = gain_1hz
echo point_value {{ point.key }}:dc_gain $&value
let value = crossing_hz / 1e6
echo point_value {{ point.key }}:unity_gain_freq $&value
let value = 180 + crossing_phase
echo point_value {{ point.key }}:phase_margin $&value

* free the point's plots
destroy all
{% endfor %}
.endc
.end

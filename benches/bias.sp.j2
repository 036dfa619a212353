* bias: drain current of M5 through a series sensor on every finger
.include "{{ header }}"
.include "{{ netlist }}"

* solve with the KLU sparse solver, which halves the time on the extracted layout
.option klu

* unity-gain follower at the common-mode input
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
xdut vdd 0 inp inn out {{ cell }}
vloop out inn 0
cload out 0 {cload}

.control
set numdgt = 10
op
{% for sensor in sensors %}
let value = i({{ sensor }})
echo sensor_current {{ sensor }} $&value
{% endfor %}
.endc
.end

* vth_shift: delvto shift against gate-series sources on fet_n and fet_p
.include "{{ header }}"
.include "{{ netlist }}"
.include "{{ shifted }}"

* nfet copies on one gate
xnd nd_delvto ngate 0 0 fet_n
xns nd_source ngate 0 0 fet_n{{ suffix }}
vnd_delvto nd_delvto 0 {{ vds }}
vnd_source nd_source 0 {{ vds }}
vngate ngate 0 0

* pfet copies on one gate
vsupply psource 0 {vdd}
xpd pd_delvto pgate psource psource fet_p
xps pd_source pgate psource psource fet_p{{ suffix }}
vpd_delvto pd_delvto 0 {vdd - {{ vds }}}
vpd_source pd_source 0 {vdd - {{ vds }}}
vpgate psource pgate 0

.control
set wr_singlescale
set numdgt = 10
{% if stage == "probe" %}
* read the kit's values
op
{% for fet in fets %}
let value = @{{ fet.device() }}[delvto]
echo kit_delvto {{ fet.device() }} $&value
let value = @{{ fet.device() }}[vth]
echo kit_vth {{ fet.device() }} $&value
{% endfor %}

* list the model cards
{% for fet in fets %}
showmod {{ fet.device() }} : {{ model_params }}
{% endfor %}
{% else %}
{% for case in cases %}
* shift {{ case.name }}
{% for item in case.delvto %}
alter @{{ item.device }}[delvto] = {{ item.value }}
alter @{{ item.device }}[mulu0] = {{ item.mulu0 }}
{% endfor %}
{% for item in case.sources %}
alter {{ item.device }} dc = {{ item.value }}
{% endfor %}

* read the shifts back
op
{% for item in case.sources %}
let value = @{{ item.device }}[dc]
echo source_value {{ case.name }}:{{ item.device }} $&value
let value = v({{ item.shifted }}) - v({{ item.gate }})
echo gate_shift {{ case.name }}:{{ item.device }} $&value
{% endfor %}
{% for item in case.delvto %}
let value = @{{ item.device }}[delvto]
echo delvto {{ case.name }}:{{ item.device }} $&value
let value = @{{ item.device }}[mulu0]
echo mulu0 {{ case.name }}:{{ item.device }} $&value
let value = @{{ item.device }}[vth]
echo vth {{ case.name }}:{{ item.device }} $&value
{% endfor %}

* sweep the gate
dc {{ case.gate }} {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
wrdata {{ case.name }}.txt abs(i({{ case.drains[0] }})) abs(i({{ case.drains[1] }}))
{% endfor %}
{% endif %}
.endc
.end

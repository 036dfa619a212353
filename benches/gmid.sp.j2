* gm/Id tables of the lvt devices at {{ corner }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

{% if fets %}
* nfet sweep sources
vgn ngate 0 0
vdn ndrain 0 0.6
vbn nbulk 0 0

* pfet sweep sources, sources at ground
vgp pgate 0 0
vdp pdrain 0 -0.6
vbp pbulk 0 0

* one single-finger device a geometry, as the schematic and Magic give each finger
{% for fet in fets %}
{% if fet.kind == "n" %}
X{{ fet.label }} ndrain ngate 0 nbulk {{ fet.model }} L={{ fet.l }} W={{ fet.w }} nf=1
{% else %}
X{{ fet.label }} pdrain pgate 0 pbulk {{ fet.model }} L={{ fet.l }} W={{ fet.w }} nf=1
{% endif %}
{% endfor %}
{% endif %}

* resistor units at 1 uA
{% for length in res_lengths %}
XR{{ loop.index }} rtop{{ loop.index }} 0 0 {{ res_model }} L={{ length }}
ir{{ loop.index }} 0 rtop{{ loop.index }} 1u
{% endfor %}

* MiM units
{% for size in mim_sizes %}
XC{{ loop.index }} ctop{{ loop.index }} 0 {{ mim_model }} W={{ size }} L={{ size }}
vc{{ loop.index }} ctop{{ loop.index }} 0 0
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10

* read the passives
op
{% for length in res_lengths %}
let value = v(rtop{{ loop.index }}) / 1e-6
echo "passive res {{ length }} $&value"
{% endfor %}
{% for size in mim_sizes %}
let value = @c.xc{{ loop.index }}.c1[capacitance]
echo "passive mim {{ size }} $&value"
{% endfor %}
{% if fets %}

* keep the device quantities of every sweep point
save all{% for fet in fets %}{% for name in quantities %} @m.x{{ fet.label|lower }}.{{ fet.inner }}[{{ name }}]{% endfor %}{% endfor %}


* sweep nfets, bulk below source
{% for vds in vds_values %}
alter vdn dc={{ vds }}
dc vgn {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }} vbn 0 {{ -vsb_stop }} {{ -vsb_step }}
wrdata n_{{ loop.index }}.txt v(ngate) v(nbulk){% for fet in fets if fet.kind == "n" %}{% for name in quantities %} @m.x{{ fet.label|lower }}.{{ fet.inner }}[{{ name }}]{% endfor %}{% endfor %}

echo "sweep n {{ loop.index }} {{ vds }}"
{% endfor %}

* sweep pfets, bulk above source
{% for vds in vds_values %}
alter vdp dc={{ -vds }}
dc vgp {{ -vgs_start }} {{ -vgs_stop }} {{ -vgs_step }} vbp 0 {{ vsb_stop }} {{ vsb_step }}
wrdata p_{{ loop.index }}.txt v(pgate) v(pbulk){% for fet in fets if fet.kind == "p" %}{% for name in quantities %} @m.x{{ fet.label|lower }}.{{ fet.inner }}[{{ name }}]{% endfor %}{% endfor %}

echo "sweep p {{ loop.index }} {{ vds }}"
{% endfor %}
{% endif %}
.endc

.end

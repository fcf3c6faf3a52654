{% import "ramp.sp.j2" as ramp %}
{% include "cell.sp.j2" %}
* stimulus
{% for source in sources %}
V{{ prefix }}{{ source.role }} {{ prefix }}{{ source.role }} 0 {{ ramp.pwl(prefix ~ '_start_' ~ source.role, prefix ~ '_ramp_' ~ source.role, source.v_start, source.v_end) }}
{% endfor %}
* load
C{{ prefix }} {{ prefix }}y 0 {{ parameter(prefix ~ '_load', '1e-15') }}
* measures
.meas tran {{ prefix }}_tout trig v({{ prefix }}{{ reference.role }}) val={{ reference.v_mid | number }} {{ reference.edge }}=1 targ v({{ prefix }}y) val={{ v_out | number }} {{ out_edge }}=1
.meas tran {{ prefix }}_slew trig v({{ prefix }}y) val={{ v_first | number }} {{ out_edge }}=1 targ v({{ prefix }}y) val={{ v_second | number }} {{ out_edge }}=1
.meas tran {{ prefix }}_extra when v({{ prefix }}y)={{ v_out | number }} {{ other_edge }}=1

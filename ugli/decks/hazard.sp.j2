{% import "ramp.sp.j2" as ramp %}
{% include "cell.sp.j2" %}
* stimulus
{% for source in sources %}
V{{ prefix }}{{ source.role }} {{ prefix }}{{ source.role }} 0 {{ ramp.pwl(prefix ~ '_start_' ~ source.role, prefix ~ '_ramp_' ~ source.role, source.v_start, source.v_end) }}
{% endfor %}
* load
C{{ prefix }} {{ prefix }}y 0 {{ parameter(prefix ~ '_load', '1e-15') }}
* measures: the extreme always exists, the crossings only for a runt or a full pulse
.meas tran {{ prefix }}_extreme {{ 'min' if dip else 'max' }} v({{ prefix }}y) from=0 to={{ parameter(prefix ~ '_window', '1e-12') }}
.meas tran {{ prefix }}_away when v({{ prefix }}y)={{ v_out | number }} {{ away }}=1
.meas tran {{ prefix }}_back when v({{ prefix }}y)={{ v_out | number }} {{ back }}=1
.meas tran {{ prefix }}_again when v({{ prefix }}y)={{ v_out | number }} {{ away }}=2
.meas tran {{ prefix }}_final find v({{ prefix }}y) at={{ parameter(prefix ~ '_window', '1e-12') }}

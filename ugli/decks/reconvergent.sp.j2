{% import "ramp.sp.j2" as ramp %}
{% include "cell.sp.j2" %}
* stimulus
{% for source in sources %}
V{{ prefix }}{{ source.role }} {{ prefix }}{{ source.role }} 0 {{ ramp.pwl(prefix ~ '_start_' ~ source.role, prefix ~ '_ramp_' ~ source.role, source.v_start, source.v_end) }}
{% endfor %}
* load
C{{ prefix }} {{ prefix }}y 0 {{ parameter(prefix ~ '_load', '1e-15') }}
* first and last crossing towards the final value, and the slew of the last transition
.meas tran {{ prefix }}_first trig v({{ prefix }}{{ reference.role }}) val={{ reference.v_mid | number }} {{ reference.edge }}=1 targ v({{ prefix }}y) val={{ v_out | number }} {{ out_edge }}=1
.meas tran {{ prefix }}_last trig v({{ prefix }}{{ reference.role }}) val={{ reference.v_mid | number }} {{ reference.edge }}=1 targ v({{ prefix }}y) val={{ v_out | number }} {{ out_edge }}=last
.meas tran {{ prefix }}_slew trig v({{ prefix }}y) val={{ v_first | number }} {{ out_edge }}=last targ v({{ prefix }}y) val={{ v_second | number }} {{ out_edge }}=last
* crossings in both directions: a second one means a third, a fourth means more than three
.meas tran {{ prefix }}_cross1 when v({{ prefix }}y)={{ v_out | number }} cross=1
.meas tran {{ prefix }}_cross2 when v({{ prefix }}y)={{ v_out | number }} cross=2
.meas tran {{ prefix }}_cross3 when v({{ prefix }}y)={{ v_out | number }} cross=3
.meas tran {{ prefix }}_cross4 when v({{ prefix }}y)={{ v_out | number }} cross=4
* intermediate pulse: towards the final value until the last arrival, back towards the start after the middle one
.meas tran {{ prefix }}_pulse {{ 'min' if dip else 'max' }} v({{ prefix }}y) from=0 to={{ parameter(prefix ~ '_cut', '1e-12') }}
.meas tran {{ prefix }}_back {{ 'max' if dip else 'min' }} v({{ prefix }}y) from={{ parameter(prefix ~ '_back_from', '1e-12') }} to={{ parameter(prefix ~ '_window', '1e-12') }}
.meas tran {{ prefix }}_final find v({{ prefix }}y) at={{ parameter(prefix ~ '_window', '1e-12') }}

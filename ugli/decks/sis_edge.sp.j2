{% import "ramp.sp.j2" as ramp %}
{% include "cell.sp.j2" %}
* stimulus
V{{ prefix }}in {{ prefix }}in 0 {{ ramp.pwl(prefix ~ '_t0', prefix ~ '_ramp', v_start, v_end) }}
* load
C{{ prefix }} {{ prefix }}y 0 {{ parameter(prefix ~ '_load', '1e-15') }}
* measures
.meas tran {{ prefix }}_delay trig v({{ prefix }}in) val={{ v_in | number }} {{ in_edge }}=1 targ v({{ prefix }}y) val={{ v_out | number }} {{ out_edge }}=1
.meas tran {{ prefix }}_slew trig v({{ prefix }}y) val={{ v_first | number }} {{ out_edge }}=1 targ v({{ prefix }}y) val={{ v_second | number }} {{ out_edge }}=1
.meas tran {{ prefix }}_supply integ i(V{{ prefix }}dd) from={{ parameter(prefix ~ '_t0', '1e-12') }} to={{ parameter(prefix ~ '_window', '1e-12') }}
.meas tran {{ prefix }}_input integ i(V{{ prefix }}in) from={{ parameter(prefix ~ '_t0', '1e-12') }} to={{ parameter(prefix ~ '_window', '1e-12') }}

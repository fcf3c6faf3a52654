* {{ label }}
{% import "ramp.sp.j2" as ramp %}
{% include "cell.sp.j2" %}
V{{ p }}in {{ p }}in 0 {{ ramp.pwl(t0_ps, ramp_ps, v_start, v_end) }}
C{{ p }} {{ p }}y 0 {{ '%.6g' % load_ff }}f
.meas tran {{ p }}_delay trig v({{ p }}in) val={{ '%.6g' % v_in }} {{ in_edge }}=1 targ v({{ p }}y) val={{ '%.6g' % v_out }} {{ out_edge }}=1
.meas tran {{ p }}_slew trig v({{ p }}y) val={{ '%.6g' % v_first }} {{ out_edge }}=1 targ v({{ p }}y) val={{ '%.6g' % v_second }} {{ out_edge }}=1
.meas tran {{ p }}_supply integ i(V{{ p }}dd) from={{ '%.6g' % t0_ps }}p to={{ '%.6g' % stop_ps }}p
.meas tran {{ p }}_input integ i(V{{ p }}in) from={{ '%.6g' % t0_ps }}p to={{ '%.6g' % stop_ps }}p

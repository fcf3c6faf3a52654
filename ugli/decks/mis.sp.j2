* {{ label }}
{% import "ramp.sp.j2" as ramp %}
{% include "cell.sp.j2" %}
{% for source in sources %}
V{{ p }}{{ source.role }} {{ p }}{{ source.role }} 0 {{ ramp.pwl(source.start_ps, source.ramp_ps, source.v_start, source.v_end) }}
{% endfor %}
C{{ p }} {{ p }}y 0 {{ '%.6g' % load_ff }}f
.meas tran {{ p }}_tout trig v({{ p }}{{ reference.role }}) val={{ '%.6g' % reference.v_mid }} {{ reference.edge }}=1 targ v({{ p }}y) val={{ '%.6g' % v_out }} {{ out_edge }}=1
.meas tran {{ p }}_slew trig v({{ p }}y) val={{ '%.6g' % v_first }} {{ out_edge }}=1 targ v({{ p }}y) val={{ '%.6g' % v_second }} {{ out_edge }}=1
.meas tran {{ p }}_extra when v({{ p }}y)={{ '%.6g' % v_out }} {{ other_edge }}=1

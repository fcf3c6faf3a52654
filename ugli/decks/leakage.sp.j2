* {{ label }}
{% include "cell.sp.j2" %}
.meas tran {{ p }}_supply avg i(V{{ p }}dd) from={{ '%.6g' % from_ps }}p to={{ '%.6g' % stop_ps }}p
.meas tran {{ p }}_high avg i(V{{ p }}hi) from={{ '%.6g' % from_ps }}p to={{ '%.6g' % stop_ps }}p

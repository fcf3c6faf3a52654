{% include "cell.sp.j2" %}
* measures
.meas tran {{ prefix }}_supply avg i(V{{ prefix }}dd) from={{ from_ps | number }}p to={{ stop_ps | number }}p
.meas tran {{ prefix }}_high avg i(V{{ prefix }}hi) from={{ from_ps | number }}p to={{ stop_ps | number }}p

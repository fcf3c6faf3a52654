{{ title }}
.lib cornerMOSlv.lib {{ corner.section }}
{% for name, value in parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for cell, text in cells.items() %}
{{ text }}
{% endfor %}
.temp {{ corner.temp }}

{% for body in fixtures %}
{{ body }}
{% endfor %}
.tran {{ '%.4g' % step_ps }}p {{ '%.6g' % stop_ps }}p
.end

{{ title }}
.lib cornerMOSlv.lib {{ corner.section }}
{% for name, value in parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for cell, text in cells.items() %}
{{ text }}
{% endfor %}
.temp {{ corner.temp }}
{% for line in fixture_parameters %}
{{ line }}
{% endfor %}

{% for body in fixtures %}
{{ body }}
{% endfor %}
{% if tran %}
.tran {{ '%.4g' % tran[0] }}p {{ '%.6g' % tran[1] }}p
{% endif %}
.end

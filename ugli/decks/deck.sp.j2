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
.tran {{ tran[0] | number }}p {{ tran[1] | number }}p
{% endif %}
.end

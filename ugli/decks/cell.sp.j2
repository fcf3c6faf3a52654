{# Cell instance with its own supply and its own high level for held inputs #}
{% set node = {'out': p ~ 'y', 'vdd': p ~ 'vdd', 'vss': '0', 'high': p ~ 'hi', 'low': '0'} %}
V{{ p }}dd {{ p }}vdd 0 {{ vdd }}
V{{ p }}hi {{ p }}hi 0 {{ vdd }}
X{{ p }} {% for role in connections %}{{ node.get(role, p ~ role) }} {% endfor %}{{ cell }}

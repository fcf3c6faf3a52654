{# Cell instance with its own supply and its own high level for held inputs #}
{% set node = {'out': prefix ~ 'y', 'vdd': prefix ~ 'vdd', 'vss': '0', 'high': prefix ~ 'hi', 'low': '0'} %}
V{{ prefix }}dd {{ prefix }}vdd 0 {{ vdd }}
V{{ prefix }}hi {{ prefix }}hi 0 {{ vdd }}
X{{ prefix }} {% for role in connections %}{{ node.get(role, prefix ~ role) }} {% endfor %}{{ cell }}

{# A straight ramp as 16 PWL segments: each corner is a breakpoint, so the crossing times no longer depend on the step or on the deck's other fixtures #}
{% macro pwl(start_ps, ramp_ps, v_start, v_end, segments=16) -%}
pwl(0 {{ v_start }}{% for k in range(segments + 1) %} {{ '%.6g' % (start_ps + ramp_ps * k / segments) }}p {{ '%.6g' % (v_start + (v_end - v_start) * k / segments) }}{% endfor %})
{%- endmacro %}

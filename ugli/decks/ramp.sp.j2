{# A straight ramp as 16 PWL segments: each corner is a breakpoint, so the crossing times no longer depend on the step or on other fixtures. Start and ramp time are parameters in ps. #}
{% macro pwl(start, ramp, v_start, v_end, segments=16) -%}
pwl(0 {{ v_start | number }}{% for k in range(segments + 1) %} {({{ start }}+{{ ramp }}*{{ k }}/{{ segments }})*1e-12} {{ (v_start + (v_end - v_start) * k / segments) | number }}{% endfor %})
{%- endmacro %}

* pulse-width search: one transient of a pulse on a clock or control pin
{% set may_fail = ["delay"] %}
{% macro trial(t) %}
{% for source in t.sources %}
alter @v{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor %}
tran {{ t.step }} {{ t.stop }}
meas tran final find v({{ t.output }}) at={{ t.sample }}
meas tran highest max v({{ t.output }}) from={{ t.hold_from }} to={{ t.sample }}
meas tran lowest min v({{ t.output }}) from={{ t.hold_from }} to={{ t.sample }}
meas tran delay when v({{ t.output }})={{ t.output_middle }} {{ t.output_sense }}=1 td={{ t.hold_from }}
destroy all
{% endmacro %}

* pin capacitance: charge over swing of one rising and one falling input edge
{% set may_fail = [] %}
{% macro trial(t) %}
{% for source in t.sources %}
alter @v{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor %}
tran {{ t.step }} {{ t.stop }}
meas tran rise_charge integ i(v{{ t.pin }}) from={{ t.rise_from }} to={{ t.rise_to }}
meas tran fall_charge integ i(v{{ t.pin }}) from={{ t.fall_from }} to={{ t.fall_to }}
destroy all
{% endmacro %}

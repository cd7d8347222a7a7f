* delay and slew: one edge on an input pin with a stated load on the output
{% set may_fail = ["delay", "lower", "upper"] %}
{% macro trial(t) %}
{% for source in t.sources %}
alter @v{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor %}
alter {{ t.load_name }} = {{ t.load }}
tran {{ t.step }} {{ t.stop }}
meas tran final find v({{ t.node }}) at={{ t.sample }}
meas tran delay when v({{ t.node }})={{ t.middle }} {{ t.sense }}=1 td={{ t.from }}
meas tran lower when v({{ t.node }})={{ t.lower }} {{ t.sense }}=1 td={{ t.from }}
meas tran upper when v({{ t.node }})={{ t.upper }} {{ t.sense }}=1 td={{ t.from }}
destroy all
alter {{ t.load_name }} = {{ t.restore }}
{% endmacro %}

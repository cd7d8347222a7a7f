* constraint search: one transient of a recovery, removal, setup or hold point
{% set may_fail = ["delay", "delay_2", "leave", "leave_2"] %}
{% macro trial(t) %}
{% for source in t.sources %}
alter @v{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor %}
tran {{ t.step }} {{ t.stop }}
{% for output in t.outputs %}
meas tran final{{ output.suffix }} find v({{ output.node }}) at={{ t.sample }}
meas tran highest{{ output.suffix }} max v({{ output.node }}) from={{ t.hold_from }} to={{ t.sample }}
meas tran lowest{{ output.suffix }} min v({{ output.node }}) from={{ t.hold_from }} to={{ t.sample }}
meas tran delay{{ output.suffix }} when v({{ output.node }})={{ t.output_middle }} {{ output.sense }}=1 td={{ t.hold_from }}
{% if "leave" in output %}
meas tran leave{{ output.suffix }} when v({{ output.node }})={{ output.leave.level }} {{ output.leave.sense }}=1 td={{ t.hold_from }} to={{ t.sample }}
{% endif %}
{% endfor %}
destroy all
{% endmacro %}

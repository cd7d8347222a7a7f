ebpulse session {{ cell.name }}
.lib "{{ models }}" {{ section }}
.temp {{ temperature }}
.option noinit
{{ cell.subckt }}
vvpwr vpwr 0 {{ vdd }}
vvgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl({{ source.points }})
{% endfor %}
xcell {{ nodes | join(" ") }} {{ cell.name }}
{% for pin in cell.outputs %}
cload_{{ pin | lower }} {{ pin | lower }} 0 {{ load }}
{% endfor %}
.control
set num_threads=1
save {{ saves | join(" ") }}
.endc
.end

ebpulse paths {{ design }} on the {{ netlist }} netlists
.lib "{{ models }}" {{ section }}
.temp {{ temperature }}
.option noinit
{% for subckt in subckts %}
{{ subckt }}
{% endfor %}
vvpwr vpwr 0 {{ vdd }}
vvgnd vgnd 0 0
{% for source in sources %}
v{{ source.node }} {{ source.node }} 0 pwl({{ source.points }})
{% endfor %}
{% for instance in instances %}
x{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor %}
{% for node in loads %}
cload_{{ node }} {{ node }} 0 {{ load }}
{% endfor %}
.control
set num_threads=1
tran {{ print_step }} {{ stop }} 0 {{ step }}
wrdata {{ waves }}{% for node in saves %} v({{ node }}){% endfor %}

quit
.endc
.end

* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}
Xdut {% for port in ports %}{{ port ~ "_drive" if port in keepers else port }} {% endfor %}{{ cell }}
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
{% for pin in inputs %}V{{ pin | lower }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}{% for pin in keepers %}Vsense_{{ pin | lower }} {{ pin }}_drive {{ pin }} 0
Cload_{{ pin | lower }} {{ pin }} 0 1f
Rpull_{{ pin | lower }} {{ pin }} pull_{{ pin | lower }} {{ pull }}
Vpull_{{ pin | lower }} pull_{{ pin | lower }} 0 0
{% endfor %}.end

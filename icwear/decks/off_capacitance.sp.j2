* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}
Xdut {{ ports | join(" ") }} {{ cell }}
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
{% for pin in inputs + outputs %}V{{ pin | lower }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}.end

* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}
Xdut {{ ports | join(" ") }} {{ cell }}
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
{% for pin in inputs %}V{{ pin | lower }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}{% for pin in outputs %}Cload_{{ pin | lower }} {{ pin }} 0 1f
{% endfor %}{% for pin in keepers %}Rkeep_{{ pin | lower }} {{ pin }} keep_{{ pin | lower }} {{ keeper }}
Vkeep_{{ pin | lower }} keep_{{ pin | lower }} 0 0
Bpull_{{ pin | lower }} {{ pin }} 0 i=v(gpull_{{ pin | lower }})*(v({{ pin }})-v(keep_{{ pin | lower }}))
Vgpull_{{ pin | lower }} gpull_{{ pin | lower }} 0 pwl(0 0 1 0)
{% endfor %}.end

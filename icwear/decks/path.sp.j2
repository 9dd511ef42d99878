* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}{% for path in netlists %}.include "{{ path }}"
{% endfor %}.temp {{ temp }}
.option {{ options }}
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
Vin {{ input }} 0 pwl({{ wave | join(" ") }})
{% for instance in instances %}X{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{% endfor %}{% for net, value in sides.items() %}Cside_{{ net }} {{ net }} 0 {{ value }}
{% endfor %}Cload {{ output }} 0 {{ load }}
.end

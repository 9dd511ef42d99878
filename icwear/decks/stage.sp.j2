* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}{% for path in netlists %}.include "{{ path }}"
{% endfor %}.temp {{ temp }}
.option {{ options }}
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
Vin in 0 pwl({{ wave | join(" ") }})
Xstage {{ stage | join(" ") }} {{ cell }}
Vsense out pins 0
{% for receiver in receivers %}X{{ receiver.name }} {{ receiver.nets | join(" ") }} {{ receiver.cell }}
{% endfor %}{% for net, value in sides.items() %}Cside_{{ net }} {{ net }} 0 {{ value }}
{% endfor %}{% if load %}Cload pins 0 {{ load }}
{% endif %}.end

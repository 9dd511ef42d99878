* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}{{ subcircuit }}.temp {{ temp }}
.option {{ options }}
Xdut D G S {{ cell }}
Vdrain D 0 0
Vgate G 0 0
Iforce {{ force }} DC {{ current }}
.end

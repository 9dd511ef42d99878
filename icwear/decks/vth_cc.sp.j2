* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}{{ subcircuit }}.temp {{ temp }}
.option {{ options }}
Xdut D G S {{ cell }}
Vdrain D 0 0
Vgate G 0 0
Iforce {{ force }} DC {{ current }}
Xfixed Dfixed G Sfixed {{ cell }}
Efollow Dfollow 0 Sfixed 0 1
Vfixed Dfixed Dfollow DC {{ drain }}
Ifixed {{ fixed_force }} DC {{ current }}
.nodeset v(Sfixed)={{ start }}
.end

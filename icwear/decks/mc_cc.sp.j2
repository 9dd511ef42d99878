* icwear {{ title }}
{% for line in models %}{{ line }}
{% endfor %}{% for subcircuit in subcircuits %}{{ subcircuit }}{% endfor %}.temp {{ temp }}
.option {{ options }}
.option seed={{ seed }}
Vdrain D 0 0
Vgate G 0 0
{% for dut in duts %}X{{ dut.instance }} D G {{ dut.source }} {{ dut.cell }}
I{{ dut.instance }} {{ dut.force }} DC {{ dut.current }}
{% endfor %}.end

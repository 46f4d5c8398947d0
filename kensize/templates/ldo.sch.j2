{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.instance("ea", "xea", 200, -100, {"VDD": "VDD", "VSS": "VSS", "VREF": "VREF", "FB": "FB", "A": "A",
                                            "S": "S", "RST": "RST", "VOUT": "VOUT"}) }}
{{ devices.instance("pass_array", "xpass", 600, -100, {"D": "VOUT", "G": "S", "S": "VDD", "VSS": "VSS"}) }}
{{ devices.instance("rc1", "xrc1", 1000, -100, {"P": "S", "N": "n1", "VSS": "VSS"}) }}
{{ devices.instance("cc1", "xcc1", 1400, -100, {"G": "n1", "B": "A", "VSS": "VSS"}) }}
{{ devices.instance("rc2", "xrc2", 1800, -100, {"P": "S", "N": "n2", "VSS": "VSS"}) }}
{% for unit in range(ldo.scdm_units | count) %}
{{ devices.instance("scdm", "xscdm" ~ loop.index, 200 + 400 * loop.index0, 100,
                    {"P": "n2", "N": "VOUT", "RST": "RST", "VSS": "VSS"}) }}
{% endfor %}
{% for unit in range(ldo.cout_units | count) %}
{{ devices.instance("cout", "xcout" ~ loop.index, 200 + 400 * loop.index0, 300, {"TOP": "VOUT", "VSS": "VSS"}) }}
{% endfor %}
{{ devices.instance("rfb", "xrfb", 200, 500, {"TOP": "VSENSE", "FB": "FB", "VSS": "VSS"}) }}

{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.resistor("RF1", 0, 0, rfb.top_length, "TOP", "FB", "VSS", rfb.width) }}
{{ devices.resistor("RF2", 0, 160, rfb.bottom_length, "FB", "VSS", "VSS", rfb.width) }}

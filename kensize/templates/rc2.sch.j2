{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.resistor("R1", 0, 0, rc2.length, "P", "N", "VSS") }}

{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.mos("pfet", "M1", 0, 0, cc1.finger_w, cc1.finger_l, cc1.fingers, "B", "G", "B", "B") }}

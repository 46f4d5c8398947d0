{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.mos("nfet", "M1", 0, 0, cout.finger_w, cout.finger_l, cout.fingers, "VSS", "TOP", "VSS", "VSS") }}

{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.mos("pfet", "M1", 0, 0, pass_array.finger_w, pass_array.finger_l,
               pass_array.fingers * pass_array.rows, "D", "G", "S", "S") }}

{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.mos("pfet", "M1", 0, -100, scdm.p_finger_w, scdm.finger_l, scdm.fingers, "X", "P", "X", "X") }}
{{ devices.mos("pfet", "M2", 0, 0, scdm.n_finger_w, scdm.finger_l, scdm.fingers, "X", "N", "X", "X") }}
{{ devices.mos("nfet", "M3", 0, 100, scdm.hold_w, scdm.hold_l, 1, "X", "VSS", "VSS", "VSS") }}
{{ devices.mos("nfet", "M4", 0, 200, scdm.reset_w, scdm.reset_l, 1, "X", "RST", "VSS", "VSS") }}

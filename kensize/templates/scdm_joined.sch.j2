{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.mos("pfet", "M1", 0, -100, scdm_joined.p_finger_w, scdm_joined.finger_l, scdm_joined.fingers,
               "P", "X", "P", "P") }}
{{ devices.mos("pfet", "M2", 0, 0, scdm_joined.n_finger_w, scdm_joined.finger_l, scdm_joined.fingers,
               "N", "X", "N", "N") }}
{{ devices.mos("nfet", "M3", 0, 100, scdm_joined.hold_w, scdm_joined.hold_l, 1, "X", "VSS", "VSS", "VSS") }}
{{ devices.mos("nfet", "M4", 0, 200, scdm_joined.reset_w, scdm_joined.reset_l, 1, "X", "RST", "VSS", "VSS") }}

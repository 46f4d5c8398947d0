{% import "devices.j2" as devices -%}
{{ devices.header(generated) }}
{{ devices.ports(ports) | trim }}
{{ devices.title("bias core", -60, -220) }}
{{ devices.mos("nfet", "MB1", 0, -100, ea.bias_n_w, ea.bias_n_l, ea.bias_diode_mult, "bn", "bn", "VSS", "VSS") }}
{{ devices.mos("nfet", "MB2", 0, 20, ea.bias_n_w, ea.bias_n_l, ea.bias_mirror_mult, "bp", "bn", "nr", "VSS") }}
{{ devices.resistor("RB", 0, 160, ea.bias_length, "nr", "VSS", "VSS") }}
{{ devices.mos("pfet", "MB3", 0, 300, ea.bias_p_w, ea.bias_p_l, ea.bias_p_mult, "bp", "bp", "VDD", "VDD", lvt=true) }}
{{ devices.mos("pfet", "MB4", 0, 420, ea.bias_p_w, ea.bias_p_l, ea.bias_p_mult, "bn", "bp", "VDD", "VDD", lvt=true) }}
{{ devices.title("start-up", 240, -220) }}
{{ devices.mos("pfet", "MS1", 300, -100, ea.startup_p_w, ea.startup_p_l, ea.startup_p_mult, "z", "VSS", "s1", "VDD") }}
{{ devices.mos("pfet", "MS4", 300, 20, ea.startup_p_w, ea.startup_p_l, ea.startup_p_mult, "s1", "VSS", "s2", "VDD") }}
{{ devices.mos("pfet", "MS5", 300, 140, ea.startup_p_w, ea.startup_p_l, ea.startup_p_mult, "s2", "VSS", "VDD", "VDD") }}
{{ devices.mos("nfet", "MS2", 300, 260, ea.startup_n_w, ea.startup_n_l, ea.startup_n_mult, "z", "bn", "VSS", "VSS") }}
{{ devices.mos("nfet", "MS3", 300, 380, ea.kick_w, ea.kick_l, ea.kick_mult, "bp", "z", "VSS", "VSS") }}
{{ devices.title("first stage", 540, -220) }}
{{ devices.mos("nfet", "M1", 600, -100, ea.pair_w, ea.pair_l, ea.pair_mult, "A", "FB", "T", "VSS") }}
{{ devices.mos("nfet", "M2", 600, 20, ea.pair_w, ea.pair_l, ea.pair_mult, "O1", "VREF", "T", "VSS") }}
{{ devices.mos("pfet", "M3", 600, 140, ea.load_w, ea.load_l, ea.load_mult, "A", "A", "VDD", "VDD", lvt=true) }}
{{ devices.mos("pfet", "M4", 600, 260, ea.load_w, ea.load_l, ea.load_mult, "O1", "O1", "VDD", "VDD", lvt=true) }}
{{ devices.mos("nfet", "M5", 600, 380, ea.tail_w, ea.tail_l, ea.tail_mult, "T", "bn", "VSS", "VSS") }}
{{ devices.title("second stage", 840, -220) }}
{{ devices.mos("pfet", "M6", 900, -100, ea.drive_w, ea.drive_l, ea.drive_mult, "D7", "O1", "VDD", "VDD", lvt=true) }}
{{ devices.mos("nfet", "M7", 900, 20, ea.mirror_w, ea.mirror_l, ea.mirror_mult, "D7", "D7", "VSS", "VSS") }}
{{ devices.mos("nfet", "M8", 900, 140, ea.mirror_w, ea.mirror_l, ea.mirror_mult, "S", "D7", "VSS", "VSS") }}
{{ devices.mos("nfet", "ML", 900, 260, ea.bleed_w, ea.bleed_l, ea.bleed_mult, "VOUT", "bn", "VSS", "VSS") }}
{{ devices.mos("pfet", "M9", 900, 380, ea.drive_w, ea.drive_l, ea.drive_mult, "S", "A", "VDD", "VDD", lvt=true) }}
{{ devices.title("adaptive tail", 1140, -220) }}
{{ devices.mos("pfet", "MA1", 1200, -100, ea.sense_w, ea.sense_l, ea.sense_mult, "ad", "S", "VDD", "VDD") }}
{{ devices.mos("nfet", "MA2", 1200, 20, ea.adapt_w, ea.adapt_l, ea.adapt_diode_mult, "ad", "ad", "VSS", "VSS") }}
{{ devices.mos("nfet", "MA3", 1200, 140, ea.adapt_w, ea.adapt_l, ea.adapt_tail_mult, "T", "ad", "VSS", "VSS") }}
{{ devices.title("regulation detector", 1440, -220) }}
{{ devices.mos("pfet", "MD1", 1500, -100, ea.detect_p_w, ea.detect_p_l, ea.detect_p_mult, "nd", "A", "VDD", "VDD",
               lvt=true) }}
{{ devices.mos("nfet", "MD2", 1500, 20, ea.detect_n_w, ea.detect_n_l, ea.detect_n_mult, "nd", "bn", "VSS", "VSS") }}
{{ devices.mos("nfet", "MD5", 1500, 140, ea.clear_w, ea.clear_l, ea.clear_mult, "nd", "z", "VSS", "VSS") }}
{{ devices.mos("pfet", "MD3", 1500, 260, ea.inverter_p_w, ea.inverter_p_l, ea.inverter_p_mult, "nb", "nd", "VDD", "VDD") }}
{{ devices.mos("nfet", "MD4", 1500, 380, ea.inverter_n_w, ea.inverter_n_l, ea.inverter_n_mult, "nb", "nd", "VSS", "VSS") }}
{{ devices.title("supply rise hold and release", 1740, -220) }}
{{ devices.mos("nfet", "MD6", 1800, -100, ea.restart_w, ea.restart_l, ea.restart_mult, "rq", "nb", "VSS", "VSS") }}
{{ devices.mos("pfet", "MD7", 1800, 20, ea.rise_cap_w, ea.rise_cap_l, ea.rise_cap_mult, "rs", "VDD", "rs", "rs") }}
{{ devices.mos("nfet", "MD8", 1800, 140, ea.rise_diode_w, ea.rise_diode_l, ea.rise_diode_mult, "rs", "rs", "VSS", "VSS") }}
{{ devices.mos("nfet", "MD9", 1800, 260, ea.rise_diode_w, ea.rise_diode_l, ea.rise_mirror_mult, "ra", "rs", "VSS", "VSS") }}
{{ devices.mos("nfet", "MD10", 1800, 380, ea.arm_w, ea.arm_l, ea.arm_mult, "rq", "RST", "ra", "VSS") }}
{{ devices.mos("pfet", "MD11", 1800, 500, ea.reference_w, ea.reference_l, ea.reference_mult, "rq", "bp", "VDD", "VDD",
               lvt=true) }}
{{ devices.mos("pfet", "MD12", 1800, 620, ea.delay_cap_w, ea.delay_cap_l, ea.delay_cap_mult, "VSS", "rq", "VSS", "VSS") }}
{{ devices.mos("pfet", "MD13", 1800, 740, ea.output_p_w, ea.output_p_l, ea.output_p_mult, "RST", "rq", "VDD", "VDD") }}
{{ devices.mos("nfet", "MD14", 1800, 860, ea.output_n_w, ea.output_n_l, ea.output_n_mult, "RST", "rq", "VSS", "VSS") }}
{{ devices.title("undershoot driver", 2040, -220) }}
{{ devices.mos("pfet", "MUR", 2100, -100, ea.under_replica_w, ea.under_replica_l, ea.under_replica_mult, "gu0", "gu0", "VDD",
               "VDD") }}
{{ devices.mos("nfet", "MUB", 2100, 20, ea.bias_n_w, ea.bias_n_l, ea.under_feed_mult, "gu0", "bn", "VSS", "VSS") }}
{{ devices.resistor("RU", 2100, 160, ea.under_isolation_length, "gu0", "gu", "VSS") }}
{{ devices.mos("pfet", "MUC", 2400, -100, ea.under_coupling_w, ea.under_coupling_l, 1, "VOUT", "gu", "VOUT", "VOUT") }}
{{ devices.mos("pfet", "MUS", 2400, 20, ea.under_replica_w, ea.under_replica_l, ea.under_sense_mult, "nu", "gu", "VDD",
               "VDD") }}
{{ devices.mos("nfet", "MUN", 2400, 140, ea.bias_n_w, ea.bias_n_l, ea.under_reference_mult, "nu", "bn", "VSS", "VSS") }}
{{ devices.mos("nfet", "MUA", 2400, 260, ea.adapt_w, ea.adapt_l, ea.under_adapt_mult, "nu", "ad", "VSS", "VSS") }}
{{ devices.mos("nfet", "MUD", 2400, 380, ea.under_mirror_w, ea.under_mirror_l, ea.under_diode_mult, "nu", "nu", "VSS", "VSS") }}
{{ devices.mos("nfet", "MUO", 2400, 500, ea.under_mirror_w, ea.under_mirror_l, ea.under_sink_mult, "S", "nu", "VSS", "VSS") }}
{{ devices.mos("nfet", "MUX", 2700, -100, ea.under_mirror_w, ea.under_mirror_l, ea.under_relay_mult, "nv", "nu", "VSS", "VSS") }}
{{ devices.mos("pfet", "MUY", 2700, 20, ea.under_boost_w, ea.under_boost_l, ea.under_boost_diode_mult, "nv", "nv", "VDD", "VDD") }}
{{ devices.mos("pfet", "MUZ", 2700, 140, ea.under_boost_w, ea.under_boost_l, ea.under_boost_mult, "VOUT", "nv", "VDD", "VDD") }}
{{ devices.title("overshoot driver", 2940, -220) }}
{{ devices.mos("nfet", "MOR", 3000, -100, ea.over_replica_w, ea.over_replica_l, ea.over_replica_mult, "go0", "go0", "VSS",
               "VSS") }}
{{ devices.mos("pfet", "MOB", 3000, 20, ea.bias_p_w, ea.bias_p_l, ea.over_feed_mult, "go0", "bp", "VDD", "VDD", lvt=true) }}
{{ devices.resistor("RO", 3000, 160, ea.over_isolation_length, "go0", "go", "VSS") }}
{{ devices.mos("pfet", "MOC", 3300, -100, ea.over_coupling_w, ea.over_coupling_l, 1, "VOUT", "go", "VOUT", "VOUT", lvt=true) }}
{{ devices.mos("nfet", "MOS", 3300, 20, ea.over_replica_w, ea.over_replica_l, ea.over_sense_mult, "no", "go", "VSS", "VSS") }}
{{ devices.mos("pfet", "MON", 3300, 140, ea.bias_p_w, ea.bias_p_l, ea.over_reference_mult, "no", "bp", "VDD", "VDD",
               lvt=true) }}
{{ devices.mos("pfet", "MOD", 3300, 260, ea.over_mirror_w, ea.over_mirror_l, ea.over_diode_mult, "no", "no", "VDD", "VDD") }}
{{ devices.mos("pfet", "MOO", 3300, 380, ea.over_mirror_w, ea.over_mirror_l, ea.over_source_mult, "S", "no", "VDD", "VDD") }}
{{ devices.mos("pfet", "MOQ", 3600, -100, ea.over_mirror_w, ea.over_mirror_l, ea.over_relay_mult, "pd", "no", "VDD", "VDD") }}
{{ devices.mos("nfet", "MOE", 3600, 20, ea.over_pulldown_w, ea.over_pulldown_l, ea.over_pulldown_diode_mult, "pd", "pd", "VSS",
               "VSS") }}
{{ devices.mos("nfet", "MOF", 3600, 140, ea.over_pulldown_w, ea.over_pulldown_l, ea.over_pulldown_mult, "VOUT", "pd", "VSS",
               "VSS") }}

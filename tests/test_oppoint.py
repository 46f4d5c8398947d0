# ============================================================================
# test_oppoint.py  Tests of the regulator operating point and loop elements
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from kensize import KensizeError, cli, loop, oppoint, render, spice

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DRAFT = CASES / "oppoint_draft"


def draft(folder, **changes):
    """A netlist folder of the cells and the draft regulator, ldo.spice edited by text."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*(ROOT / "netlist").glob("*.spice"), *DRAFT.glob("*.spice")]:
        shutil.copy(path, folder / path.name)
    top = folder / "ldo.spice"
    text = top.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    top.write_text(text)
    return folder


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    """The draft at tt and 1 mA, from ngspice."""
    base = tmp_path_factory.mktemp("oppoint")
    return oppoint.measure("tt", 1e-3, draft(base / "netlist"), base / "runs")


def kensize(*arguments):
    return cli.main(["oppoint", *arguments])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_cards_join_continuations_and_drop_comments():
    text = "* title\nXM1 a b\n+ c d sky130_fd_pr__nfet_01v8 L=1 $ note\n\nR1 a b 1k ; note\n"
    assert oppoint.cards(text) == ["XM1 a b c d sky130_fd_pr__nfet_01v8 L=1", "R1 a b 1k"]


@pytest.mark.parametrize("parameters", ["L=1", "L={lrc1}", "params: L=1"])
def test_instance_nodes_end_where_the_parameters_begin(parameters):
    found = oppoint.instance(f"XRC1 S n1 VSS sky130_fd_pr__res_xhigh_po_0p35 {parameters}")
    assert found.name == "xrc1"
    assert found.nodes == ("s", "n1", "vss")
    assert found.cell == "sky130_fd_pr__res_xhigh_po_0p35"
    assert found.parameters == parameters


def test_draft_topology(tmp_path):
    layout = oppoint.topology(draft(tmp_path))
    assert layout.devices["xm1"].path == "m.xdut.xea.xm1.msky130_fd_pr__nfet_01v8"
    assert layout.devices["xm3"].path == "m.xdut.xea.xm3.msky130_fd_pr__pfet_01v8_lvt"
    assert layout.devices["pass"].path == "m.xdut.xpass.xm1.msky130_fd_pr__pfet_01v8"
    assert layout.devices["xscdm_n"].path == "m.xdut.xscdm.xm2.msky130_fd_pr__pfet_01v8"
    assert layout.devices["xm9"].nets == ("xdut.s", "xdut.a", "vdd", "vdd")
    assert layout.model_nets == {"o1": "xdut.xea.o1", "a": "xdut.a", "s": "xdut.s", "vout": "vout",
                                 "x1": "xdut.n1", "x2": "xdut.n2", "fb": "xdut.fb", "d7": "xdut.xea.d7",
                                 "ad": "xdut.xea.ad"}
    assert (layout.n1, layout.n2) == ("xdut.n1", "xdut.n2")
    assert layout.devices["xm4"].nets == ("xdut.xea.o1", "xdut.xea.o1", "vdd", "vdd")
    assert layout.port(layout.ea, "vout") == "vout"
    assert layout.x == "xdut.xscdm.x"
    assert len(layout.cells["scdm"]) == 4
    assert len(layout.couts) == 10


def test_draft_branches(tmp_path):
    layout = oppoint.topology(draft(tmp_path))
    found = {}
    for device in layout.ea_devices:
        found.setdefault(device.role, []).append(device.label)
    assert found == {
        "bias core":      ["XMB1", "XMB2", "XMB3", "XMB4"],
        "start-up":       ["XMS1", "XMS4", "XMS5", "XMS2", "XMS3"],
        "first stage":    ["XM1", "XM2", "XM3", "XM4", "XM5"],
        "second stage":   ["XM6", "XM7", "XM8", "XM9"],
        "adaptive tail":  ["XMA1", "XMA2", "XMA3"],
        "output sink":    ["XML"],
        "reset detector": ["XMD1", "XMD2", "XMD5", "XMD3", "XMD4"],
    }


def test_device_of_no_branch_fails(tmp_path):
    folder = draft(tmp_path)
    ea = folder / "ea.spice"
    ea.write_text(ea.read_text().replace("XML VOUT", "XMX VOUT"))
    with pytest.raises(KensizeError, match="XMX of ea belongs to no branch of the current table"):
        oppoint.topology(folder)


def test_draft_resistors(tmp_path):
    layout = oppoint.topology(draft(tmp_path))
    found = {name: oppoint.resistor(layout, name, ends)[0].name
             for name, ends in oppoint.resistor_ends(layout).items()}
    assert found == {"R_C1": "xrc1", "R_C2": "xrc2", "R_F1": "xrf1", "R_F2": "xrf2"}


def test_second_resistor_on_the_same_nets_fails(tmp_path):
    folder = draft(tmp_path, **{"XRC2 S n2": "XRC3 S n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=1\nXRC2 S n2"})
    layout = oppoint.topology(folder)
    with pytest.raises(KensizeError, match="R_C1 must be one element between xdut.s and xdut.n1, found XRC1, XRC3"):
        oppoint.resistor(layout, "R_C1", oppoint.resistor_ends(layout)["R_C1"])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(KensizeError, match="netlist folder .*nokit is missing"):
        oppoint.topology(tmp_path / "nokit")


def test_missing_top_netlist_fails(tmp_path):
    folder = draft(tmp_path)
    (folder / "ldo.spice").unlink()
    with pytest.raises(KensizeError, match="ldo.spice is missing"):
        oppoint.topology(folder)


def test_subcircuit_defined_twice_fails(tmp_path):
    folder = draft(tmp_path)
    shutil.copy(folder / "cc1.spice", folder / "cc1_copy.spice")
    with pytest.raises(KensizeError, match="subcircuit cc1 is defined in both .*cc1.spice and .*cc1_copy.spice"):
        oppoint.topology(folder)


def test_ports_in_another_order_fail(tmp_path):
    folder = draft(tmp_path, **{".subckt ldo VDD VSS VREF VOUT VSENSE": ".subckt ldo VSS VDD VREF VOUT VSENSE"})
    with pytest.raises(KensizeError, match="subcircuit ldo has ports VSS VDD VREF VOUT VSENSE, expected VDD VSS"):
        oppoint.topology(folder)


def test_second_pass_device_fails(tmp_path):
    folder = draft(tmp_path, **{"xpass VOUT S VDD VSS pass_array": "xpass VOUT S VDD VSS pass_array\n"
                                                                   "xpass2 VOUT S VDD VSS pass_array"})
    with pytest.raises(KensizeError, match="must hold one pass_array, it holds 2"):
        oppoint.topology(folder)


def test_scdm_stacks_in_parallel(tmp_path):
    layout = oppoint.topology(draft(tmp_path))
    assert [instance.name for instance in layout.cells["scdm"]] == ["xscdm", "xscdm1", "xscdm2", "xscdm3"]
    assert layout.devices["xscdm3_p"].path == "m.xdut.xscdm3.xm1.msky130_fd_pr__pfet_01v8"
    assert layout.devices["xscdm3_n"].nets[1] == "vout"


def test_scdm_stacks_on_other_nets_fail(tmp_path):
    folder = draft(tmp_path, **{"xscdm1 n2 VOUT RST VSS scdm": "xscdm1 S VOUT RST VSS scdm"})
    with pytest.raises(KensizeError, match="XSCDM1 has P on xdut.s and XSCDM on xdut.n2, so they are not one scdm"):
        oppoint.topology(folder)


def test_error_amplifier_with_a_further_port(tmp_path):
    folder = draft(tmp_path, **{"xea VDD VSS VREF FB A S RST VOUT ea": "xea VDD VSS VREF FB A S RST VOUT VSS ea"})
    ea = folder / "ea.spice"
    text = ea.read_text().replace(".subckt ea VDD VSS VREF FB A S RST VOUT",
                                  ".subckt ea VDD VSS VREF FB A S RST VOUT TEST")
    ea.write_text(text)
    layout = oppoint.topology(folder)
    assert layout.port(layout.ea, "fb") == "xdut.fb"
    assert layout.port(layout.ea, "test") == "0"


def test_error_amplifier_without_a_model_port_fails(tmp_path):
    folder = draft(tmp_path)
    ea = folder / "ea.spice"
    ea.write_text(ea.read_text().replace(".subckt ea VDD VSS VREF FB A S", ".subckt ea VDD VSS VREF FB AA S"))
    with pytest.raises(KensizeError, match="subcircuit ea has ports .*, expected VREF FB A S among them"):
        oppoint.topology(folder)


# M4 copying node A into O1 is the earlier amplifier, not the symmetric one
@pytest.mark.parametrize("line, device", [("XM4 O1 O1 VDD", "M4"), ("XM6 D7 O1 VDD", "M6")])
def test_gate_on_node_a_in_place_of_o1_fails(tmp_path, line, device):
    folder = draft(tmp_path)
    ea = folder / "ea.spice"
    ea.write_text(ea.read_text().replace(line, line.replace(" O1 VDD", " A VDD")))
    with pytest.raises(KensizeError, match=rf"takes the gate of {device} on O1 \(xdut.xea.o1\), the netlist puts it on xdut.a"):
        oppoint.topology(folder)


def test_missing_device_of_the_table_fails(tmp_path):
    folder = draft(tmp_path)
    ea = folder / "ea.spice"
    ea.write_text(ea.read_text().replace("XM7 D7 D7", "XM70 D7 D7"))
    with pytest.raises(KensizeError, match="subcircuit ea has no instance XM7"):
        oppoint.topology(folder)


# ----------------------------------------------------------------------------
# Operating point deck and its guard
# ----------------------------------------------------------------------------

def test_op_deck_steers_the_feedback_node(tmp_path):
    folder = draft(tmp_path)
    deck = oppoint.op_deck(spice.corner("ss_cold"), 1e-5, oppoint.topology(folder), folder)
    lines = deck.splitlines()
    assert lines[0] == "Operating point of the regulator at ss_cold, load 1e-05 A"
    includes = [line for line in lines if line.startswith(".include") and str(folder.resolve()) in line]
    assert includes[0].endswith("/ldo.spice") and len(includes) == len(list(folder.glob("*.spice")))
    assert ".nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.fb)=0.9" in lines
    assert "Vdd    vdd    0    dc 1.6" in lines
    assert "Iload  vout   0    dc 1e-05" in lines
    assert "let xm8_gm = @m.xdut.xea.xm8.msky130_fd_pr__nfet_01v8[gm]" in lines
    assert "let xml_id = @m.xdut.xea.xml.msky130_fd_pr__nfet_01v8[id]" in lines
    assert "let supply = -i(vdd)" in lines
    assert "let v_xdut_xscdm_x = v(xdut.xscdm.x)" in lines
    assert "let v_xdut_xea_t = v(xdut.xea.t)" in lines
    assert "set num_threads=1" in lines


@pytest.mark.parametrize("vout, passes", [(1.2999, True), (1.3001, False), (1.1001, True), (1.0999, False)])
def test_vout_window(vout, passes):
    problem = oppoint.regulation_problem({"vout": vout, "xdut.s": 0.8}, 1.8)
    if passes:
        assert problem is None
    else:
        assert "not the regulating solution" in problem


@pytest.mark.parametrize("level, passes", [(-0.0999, True), (-0.1001, False), (1.8999, True), (1.9001, False)])
def test_rail_margin(level, passes):
    problem = oppoint.regulation_problem({"vout": 1.2, "xdut.fb": level}, 1.8)
    assert (problem is None) == passes


def test_false_solution_is_named():
    problem = oppoint.regulation_problem({"vout": 1.2, "xdut.fb": -245.0, "xdut.s": 0.8}, 1.8)
    assert problem == "xdut.fb = -245 V outside the rails, so the op is a false solution"


def test_false_solution_without_the_guess_is_caught(tmp_path):
    # Without the nodeset the draft's op at tt and 10 uA lands where the
    # divider resistors fold over, FB far out of the rails.
    folder = draft(tmp_path / "netlist")
    layout = oppoint.topology(folder)
    corner = spice.corner("tt")
    result = spice.run(oppoint.op_deck(corner, 1e-5, layout, folder, steer=False), tmp_path / "op")
    with pytest.raises(spice.SimulationError, match="xdut.fb = .* outside the rails"):
        oppoint.collect_op(result, corner, 1e-5, layout)


@pytest.mark.parametrize("text, amps", [("1m", 1e-3), ("10u", 1e-5), ("0", 0.0), ("1e-3", 1e-3), ("10mA", 1e-2)])
def test_load_currents(text, amps):
    assert oppoint.current(text) == pytest.approx(amps)


@pytest.mark.parametrize("text", ["-1m", "1x", "", "m"])
def test_bad_load_fails(text):
    with pytest.raises(KensizeError, match="is not a current"):
        oppoint.current(text)


# ----------------------------------------------------------------------------
# Operating point of the draft
# ----------------------------------------------------------------------------

def test_draft_regulates(report):
    point = report.point
    assert point.v("vout") == pytest.approx(1.2, abs=0.01)
    assert point.v("xdut.fb") == pytest.approx(0.9, abs=0.01)
    # The pass device feeds the load, the divider and the sink XML. Its BSIM4
    # id reads about 0.1 % above their sum, so the bound is 0.2 %.
    delivered = 1e-3 + point.divider + abs(point.devices["xml"]["id"])
    assert abs(point.devices["pass"]["id"]) == pytest.approx(delivered, rel=2e-3)


def test_branch_currents_add_up_to_the_supply(report):
    # Every device with its source on VDD, and the pass device by what VOUT
    # takes. 50 nA is below the smallest branch, XMD1 at about 130 nA.
    point = report.point
    d = point.devices
    from_vdd = ("xmb3", "xmb4", "xms5", "xm3", "xm4", "xm6", "xm9", "xma1", "xmd1", "xmd3")
    hand = sum(abs(d[key]["id"]) for key in from_vdd) + 1e-3 + point.divider + abs(d["xml"]["id"])
    assert point.supply == pytest.approx(hand, abs=50e-9)
    assert abs(d["xmd1"]["id"]) > 100e-9
    drawn = oppoint.budget(point, report.layout)
    assert drawn.drawn == pytest.approx(hand, rel=1e-12)
    assert drawn.supply == point.supply
    assert dict(drawn.branches)["output sink"] == 0
    assert drawn.sink == abs(d["xml"]["id"])


def test_branch_currents_by_kirchhoff(report):
    # Series branches carry one current, the tail is the sum of the pair
    d = report.point.devices
    amps = {key: abs(d[key]["id"]) for key in d if "id" in d[key]}
    assert amps["xms1"] == pytest.approx(amps["xms5"], rel=1e-3)
    assert amps["xmb2"] == pytest.approx(amps["xmb3"], rel=1e-3)
    assert amps["xm6"] == pytest.approx(amps["xm7"], rel=1e-3)
    assert amps["xm8"] == pytest.approx(amps["xm9"], rel=1e-3)

    # BSIM4's id of the tail pair reads 0.13 % above that of its sinks
    assert amps["xm5"] + amps["xma3"] == pytest.approx(amps["xm1"] + amps["xm2"], rel=2e-3)


def test_divider_by_its_current(report):
    # The probes' small-signal values against V / I of the op
    point = report.point
    values = {element.name: element.value for element in report.elements}
    assert values["R_F1"] == pytest.approx((point.v("vout") - point.v("xdut.fb")) / point.divider, rel=0.01)
    assert values["R_F2"] == pytest.approx(point.v("xdut.fb") / point.divider, rel=0.01)


def test_capacitors_against_their_gate_capacitances(report):
    # The probes add overlap to the intrinsic cgg, a few percent of a long device
    caps = report.capacitors
    assert caps.cc1_ac == pytest.approx(caps.cc1_op, rel=0.03)
    assert caps.scdm_ac == pytest.approx(caps.scdm_op, rel=0.03)
    assert caps.cc1_ac > caps.cc1_op


def test_cc1_bias_against_equation_12_by_hand(report):
    point, caps, mirror = report.point, report.capacitors, report.probes.mirror
    assert caps.vgb_cc1 == pytest.approx(point.v("xdut.n1") - point.v("xdut.a"), abs=1e-9)
    m3 = point.devices["xm3"]
    ratio_m3 = m3["w"] * m3["m"] / m3["l"]
    assert ratio_m3 == pytest.approx(40 / 2, rel=1e-6)
    tail = 2 * abs(m3["id"])
    device = abs(point.devices["pass"]["id"])
    hand = math.sqrt(tail / (mirror.mu_cox * ratio_m3)) - math.sqrt(2 * device / (mirror.mu_cox * 4320 / 0.35))
    assert caps.vgb_printed == pytest.approx(hand, abs=1e-6)


def test_elements_by_hand(report):
    d = report.point.devices
    values = {element.name: element.value for element in report.elements}
    assert values["R_i"] == pytest.approx(1 / (d["xm4"]["gm"] + d["xm2"]["gds"] + d["xm4"]["gds"]), rel=1e-9)
    gm_a = d["xm3"]["gm"] + d["xm1"]["gds"] + d["xm3"]["gds"]
    assert values["gm_A"] == pytest.approx(gm_a, rel=1e-12)
    gm_s = d["xm6"]["gm"] * d["xm8"]["gm"] / (d["xm7"]["gm"] + d["xm6"]["gds"] + d["xm7"]["gds"])
    assert values["gm_S"] == pytest.approx(gm_s, rel=1e-9)
    assert values["R_S"] == pytest.approx(1 / (d["xm8"]["gds"] + d["xm9"]["gds"]), rel=1e-9)
    assert values["gm_P"] == d["pass"]["gm"]
    assert values["R_L"] == pytest.approx(1 / (d["pass"]["gds"] + d["xml"]["gds"]), rel=1e-9)
    caps = report.capacitors
    assert values["C_C1"] == caps.cc1_ac
    assert values["C_C2"] == caps.scdm_ac
    assert values["C_GD"] == caps.pass_cgd
    assert 0 < caps.pass_cgd < 0.2 * caps.scdm_ac

    # regulator's own amplifier
    assert values["k_M"] == 0
    assert values["gm_SA"] == d["xm9"]["gm"]
    adaptive = d["xma2"]["gm"] + d["xma1"]["gds"] + d["xma2"]["gds"]
    assert values["gm_T"] == pytest.approx(d["xma1"]["gm"] * d["xma3"]["gm"] / adaptive, rel=1e-9)
    assert values["tau_T"] == pytest.approx(report.probes.node["ad"] / adaptive, rel=1e-9)
    mirror = d["xm7"]["gm"] + d["xm6"]["gds"] + d["xm7"]["gds"]
    assert values["tau_S"] == pytest.approx(report.probes.node["d7"] / mirror, rel=1e-9)
    into_a, into_o1 = report.probes.pair
    assert values["gm_i"] == pytest.approx(into_a - into_o1, rel=1e-12)
    assert values["d_i"] == pytest.approx(into_a / (into_a - into_o1) - 0.5, rel=1e-9)
    push, pull = values["gm_SA"] / gm_a, gm_s * values["R_i"]
    assert push * (0.5 + values["d_T"]) - pull * (0.5 - values["d_T"]) == pytest.approx(report.probes.tail, rel=1e-9)


def held_regulator(report, tmp_path, holds, source):
    """The draft regulator with nets held at the op, one of them carrying an AC source."""
    point = report.point
    lines = [
        "held regulator",
        spice.model_header(spice.corner("tt")).rstrip(),
        *oppoint.includes(report.netlist),
        "xdut vdd 0 vref vout vout ldo",
        f"Vdd vdd 0 dc {point.vdd}",
        "Vref vref 0 dc 0.9",
        f"Iload vout 0 dc {point.load}",
        *[f"V{index} {net} 0 dc {point.v(net)!r}" for index, net in enumerate(holds)],
        source,
        ".control",
        "set num_threads=1",
        "ac lin 1 1 1",
        *[f"let i{index} = real(i(v{index}))" for index in range(len(holds))],
        *[f"print i{index}" for index in range(len(holds))],
        ".endc",
        ".end",
    ]
    return spice.run("\n".join(lines) + "\n", tmp_path).values


def test_tail_transfer_against_the_whole_regulator(report, tmp_path):
    # Second simulation: the whole regulator with S, FB and AD held, 1 A
    # drawn less from T. The probe copies only the devices on A, O1, T and D7.
    values = held_regulator(report, tmp_path, ["xdut.s", "xdut.fb", "xdut.xea.ad"],
                            "Iinject 0 xdut.xea.t dc 0 ac 1")
    assert report.probes.tail == pytest.approx(-values["i0"], rel=0.01)
    assert report.probes.tail > 0


def test_pair_split_against_the_whole_regulator(report, tmp_path):
    # Second simulation: FB driven in the whole regulator with A and O1 held
    values = held_regulator(report, tmp_path, ["xdut.a", "xdut.xea.o1", "xdut.s"],
                            f"Vdrive xdut.fb 0 dc {report.point.v('xdut.fb')!r} ac 1")
    into_a, into_o1 = report.probes.pair
    assert into_a == pytest.approx(-values["i0"], rel=0.01)
    assert into_o1 == pytest.approx(-values["i1"], rel=0.01)
    assert into_a > 0 > into_o1


def test_output_sink_loads_vout_beside_the_pass_device(report):
    assert [device.label for device in oppoint.output_sinks(report.layout)] == ["XML"]
    element = next(element for element in report.elements if element.name == "R_L")
    assert "gds of XML" in element.formed
    assert element.value < 1 / report.point.devices["pass"]["gds"]


def test_pass_device_by_gm_over_id(report):
    # Near weak inversion at 1 mA, gm / Id of the 4320 um device lies between
    # 1 / (2 n Ut) and the 1 / Ut of ideal subthreshold
    pass_device = report.point.devices["pass"]
    ratio = pass_device["gm"] / abs(pass_device["id"])
    assert 1 / (2 * 1.5 * 0.0259) < ratio < 1 / 0.0259


# ----------------------------------------------------------------------------
# gm against a finite difference of drain current
# ----------------------------------------------------------------------------

def hand_gm(tmp_path, card, drain, gate, source, bulk):
    """gm from two DC points with the gate 2 mV below and above its op."""
    lines = [
        "gm by finite difference",
        spice.model_header(spice.corner("tt")).rstrip(),
        f"XD d g s b {card}",
        f"Vd d 0 dc {drain!r}",
        f"Vg g 0 dc {gate!r}",
        f"Vs s 0 dc {source!r}",
        f"Vb b 0 dc {bulk!r}",
        ".control",
        "set num_threads=1",
        f"dc Vg {gate - 2e-3!r} {gate + 2e-3!r} 4e-3",
        "write gm.raw i(vd)",
        ".endc",
        ".end",
    ]
    current = spice.run("\n".join(lines) + "\n", tmp_path).vectors("gm.raw")["i(vd)"].real
    assert len(current) == 2
    return abs(current[1] - current[0]) / 4e-3


def pass_card():
    sizes = render.load()["pass_array"]
    return (f"sky130_fd_pr__pfet_01v8 L={sizes.finger_l} W={sizes.finger_w} nf=1 "
            f"m={int(sizes.fingers * sizes.rows)}")


@pytest.mark.parametrize("key, card, nodes", [
    ("pass", None, ("vout", "xdut.s", "vdd", "vdd")),
    ("xm1", "sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=1", ("xdut.a", "xdut.fb", "xdut.xea.t", "0")),
    ("xm4", "sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 m=1", ("xdut.xea.o1", "xdut.xea.o1", "vdd", "vdd")),
    ("xm8", "sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1", ("xdut.s", "xdut.xea.d7", "0", "0")),
])
def test_gm_against_a_finite_difference(report, tmp_path, key, card, nodes):
    point = report.point
    voltages = [point.v(net) for net in nodes]
    hand = hand_gm(tmp_path, card or pass_card(), *voltages)
    assert point.devices[key]["gm"] == pytest.approx(hand, rel=0.02)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_writes_the_element_set(report, tmp_path, capsys):
    folder = draft(tmp_path / "netlist")
    out = tmp_path / "tt_1m.toml"
    assert kensize("--corner", "tt", "--load", "1m", "--netlist", str(folder), "--runs", str(tmp_path / "runs"),
                   "--out", str(out)) == 0
    printed = capsys.readouterr().out
    assert "Operating point at tt, VDD 1.8 V, load 1 mA" in printed
    assert f"wrote {out}" in printed
    values = loop.read_values(out)
    reference = loop.read_values(CASES / "loop_sky130_10ma.toml")
    assert set(values) == set(reference)
    assert values == {element.name: pytest.approx(element.value, rel=1e-5) for element in report.elements}
    assert out.read_text().splitlines()[1] == "# tt_1m.toml  Loop elements of the tt operating point at 1 mA"


def failing(tmp_path, capsys, *arguments):
    out = tmp_path / "out.toml"
    out.write_text("kept\n")
    status = kensize("--corner", "tt", "--load", "1m", "--runs", str(tmp_path / "runs"), "--out", str(out),
                     *arguments)
    assert out.read_text() == "kept\n"
    return status, capsys.readouterr()


def test_command_on_a_missing_netlist_fails(tmp_path, capsys):
    status, printed = failing(tmp_path, capsys, "--netlist", str(tmp_path / "nokit"))
    assert status == 1
    assert "nokit is missing" in printed.err
    assert printed.out == ""


def test_command_on_a_design_without_the_scdm_table_fails(tmp_path, capsys):
    # The n-well junction on X takes its area from [scdm], so no op runs without it
    design = tmp_path / "ldo.toml"
    text = (ROOT / "design" / "ldo.toml").read_text()
    start = text.index("[scdm]\n")
    design.write_text(text[:start] + text[text.index("\n[", start) + 1:])
    status, printed = failing(tmp_path, capsys, "--netlist", str(draft(tmp_path / "netlist")), "--design",
                              str(design))
    assert status == 1
    assert "has no [scdm] table, so the n-well of X is unknown" in printed.err
    assert not (tmp_path / "runs").exists()


def test_command_on_a_garbled_design_fails(tmp_path, capsys):
    design = tmp_path / "ldo.toml"
    design.write_text("[pass_array\nfinger_w = 5.0\n")
    status, printed = failing(tmp_path, capsys, "--netlist", str(draft(tmp_path / "netlist")), "--design",
                              str(design))
    assert status == 2
    assert "is not valid TOML" in printed.err


def test_command_on_a_netlist_that_does_not_converge_fails(tmp_path, capsys):
    folder = draft(tmp_path / "netlist")
    shutil.copy(CASES / "oppoint_no_dc.spice", folder)
    status, printed = failing(tmp_path, capsys, "--netlist", str(folder))
    assert status == 1
    # ngspice names the node, or none, by the order in which it gives up
    assert 'the operating point of the regulator did not converge (doAnalyses: OP:  Timestep too small; ' \
           in printed.err
    assert printed.out == ""


def test_command_off_regulation_fails(tmp_path, capsys):
    # RF1 twice as long sets VOUT near 1.5 V
    folder = draft(tmp_path / "netlist", **{"XRF1 VSENSE FB VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.5":
                                            "XRF1 VSENSE FB VSS sky130_fd_pr__res_xhigh_po_0p35 L=21"})
    status, printed = failing(tmp_path, capsys, "--netlist", str(folder))
    assert status == 1
    assert "VOUT = 1.5" in printed.err and "so the op is not the regulating solution" in printed.err


def test_command_with_an_unknown_corner_fails(tmp_path, capsys):
    status = kensize("--corner", "nokit_corner", "--load", "1m", "--netlist", str(draft(tmp_path)))
    assert status == 1
    assert "unknown corner 'nokit_corner'" in capsys.readouterr().err


def test_command_with_a_negative_load_fails(tmp_path, capsys):
    assert kensize("--corner", "tt", "--load=-1m", "--netlist", str(draft(tmp_path))) == 1
    assert "is not a current" in capsys.readouterr().err


@pytest.mark.parametrize("ratio, passes", [(1.000999, True), (1.001001, False), (0.999001, True), (0.998999, False)])
def test_pass_device_of_the_design_against_the_netlist(ratio, passes):
    problem = oppoint.stale_pass(12343.0 * ratio, 12343.0)
    assert (problem is None) == passes
    if not passes:
        assert "so the netlist is stale" in problem


@pytest.mark.parametrize("text, volts", [("1.388", 1.388), ("1.388V", 1.388), ("1.6 v", 1.6), ("18e-1", 1.8)])
def test_supply_voltages(text, volts):
    assert oppoint.supply(text) == pytest.approx(volts)


@pytest.mark.parametrize("text", ["0", "-1.8", "1.4x", "", "V", "1.388 mV"])
def test_bad_supply_fails(text):
    with pytest.raises(KensizeError, match="is not a voltage above 0 V"):
        oppoint.supply(text)


def test_command_with_a_supply(tmp_path, capsys):
    runs = tmp_path / "runs"
    assert kensize("--corner", "tt", "--load", "1m", "--vdd", "1.6", "--netlist", str(draft(tmp_path / "netlist")),
                   "--runs", str(runs)) == 0
    printed = capsys.readouterr().out
    lines = printed.splitlines()
    assert lines[0].startswith("Operating point at tt, VDD 1.6 V, load 1 mA")
    assert "VDD       1.60000" in lines
    assert "Vdd    vdd    0    dc 1.6" in (runs / "tt_1.6V_1000uA" / "op" / "deck.spice").read_text().splitlines()
    nodes = [line.split()[0] for line in lines[3:13]]
    assert nodes == ["VDD", "VOUT", "S", "A", "O1", "D7", "T", "FB", "RST", "X"]
    for name, _ in oppoint.BRANCHES:
        assert any(line.startswith(f"  {name}, from VDD") for line in lines)
    assert any(line.startswith("at the VDD source") for line in lines)


def test_command_with_a_bad_supply_fails(tmp_path, capsys):
    status, printed = failing(tmp_path, capsys, "--netlist", str(draft(tmp_path / "netlist")), "--vdd", "0")
    assert status == 1
    assert "the supply '0' is not a voltage above 0 V" in printed.err
    assert printed.out == ""


def test_measure_with_a_garbled_supply_fails(tmp_path):
    with pytest.raises(KensizeError, match="the supply must be a voltage above 0 V, not nan"):
        oppoint.measure("tt", 1e-3, draft(tmp_path / "netlist"), tmp_path / "runs", vdd=float("nan"))


def test_resistors_found_inside_the_resistor_cells_of_the_netlist():
    layout = oppoint.topology(ROOT / "netlist")
    ends = oppoint.resistor_ends(layout)
    found = {name: oppoint.resistor(layout, name, nets) for name, nets in ends.items()}
    assert found["R_F1"][1][:2] == ("vsense", "xdut.fb")
    assert found["R_F2"][1][:2] == ("xdut.fb", "0")
    assert found["R_C1"][1][:2] == ("xdut.s", "xdut.n1")
    assert found["R_F1"][0].cell == found["R_F2"][0].cell == "sky130_fd_pr__res_xhigh_po_1p41"
    assert all(found[name][0].cell == "sky130_fd_pr__res_xhigh_po_0p35" for name in found if not name.startswith("R_F"))


# ----------------------------------------------------------------------------
# Node capacitance less its couplings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("couplings, expected", [
    ((3e-12, 1e-12), 1e-12),
    ((5e-12,), 0.0),
    ((5.0049e-12,), 0.0),
])
def test_remainder_of_a_node(couplings, expected):
    assert oppoint.remainder(5e-12, couplings, "C_X2") == pytest.approx(expected, abs=1e-18)


def test_remainder_just_past_the_resolution_fails():
    with pytest.raises(KensizeError, match="C_X2 reads"):
        oppoint.remainder(5e-12, (5.0051e-12,), "C_X2")

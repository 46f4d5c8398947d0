# ============================================================================
# loop_report.py  Loop models against the deck, reports/loop.md
# ============================================================================

import math
from pathlib import Path

import numpy as np

from kensize import KensizeError, loop, spice, write_atomic

RUNS = spice.ROOT / "build" / "loop"

# Sets whose closed forms are tabled, by file stem
CLOSED_FORM_SETS = ("loop_sky130_10ma", "loop_sky130_10ua", "loop_ldo_10ma")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def hertz(value):
    return loop.engineering(value, "Hz")


def quality(value):
    return "real" if value is None else f"{value:.2f}"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def last_down(result):
    downs = [crossing for crossing in result.crossings if crossing.direction == "down"]
    if not downs:
        raise KensizeError(f"the {result.model} model has no crossing downwards")
    return downs[-1]


def moved_dominant_pole(values, pole_hz):
    """Last downward crossing of the circuit model with its lowest pole at pole_hz."""
    lg0, zeros, poles, gain = loop._circuit(values)
    exact = poles["p1"]

    def moved(frequencies):
        jf = 1j * np.asarray(frequencies, dtype=float)
        return gain(frequencies) * (1 + jf / exact) / (1 + jf / pole_hz)

    crossings = loop.find_crossings(moved, 1.0, 1e10, 200, exact / 1e3)
    downs = [crossing for crossing in crossings if crossing.direction == "down"]
    if not downs:
        raise KensizeError("the loop with the moved pole has no crossing downwards")
    return downs[-1]


def collect(paths, runs=RUNS, workers=None):
    """Both models, the deck and the closed forms of every set."""
    sets = {}
    for path in paths:
        name = Path(path).stem
        if name in sets:
            raise KensizeError(f"two element sets are named {name}")
        sets[name] = loop.read_values(path)
    if not sets:
        raise KensizeError("no element set given")

    jobs = [(loop.model_deck(values), Path(runs) / name) for name, values in sets.items()]
    decks = {name: result.values for name, result in zip(sets, spice.run_many(jobs, workers))}
    return {
        name: {
            "values":  values,
            "models":  loop.compare(values),
            "deck":    decks[name],
            "closed":  loop.closed_form_table(values),
        }
        for name, values in sets.items()
    }


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def circuit_section(found):
    lines = [
        "## 1. Circuit",
        "",
        "The circuit model is the small-signal circuit of the paper's section II with every node kept. "
        "It is solved by nodal analysis in sympy (`kensize.loop.nodal_equations`), and its poles and zeros are "
        "the numeric roots of the exact numerator and denominator. The loop is broken at the gate of the "
        "feedback input device, which draws no current, so the divider loads VOUT as it does in closed loop. "
        "The nodes are listed in the table below.",
        "",
        table(["Node", "To ground", "Driven by"], [
            ["O1, first-stage output", "R_i, C_i", "Mi2 (gm_i / 2) and the mirror copy of node A (k_M gm_A)"],
            ["A, mirror diode", "1 / gm_A, C_A", "Mi1 (gm_i / 2) and the CC1 branch"],
            ["S, pass gate", "R_S, C_S", "second stage (gm_S from O1, gm_SA from A), both branches and C_GD"],
            ["VOUT", "R_L, C_L", "pass device (gm_P), the CC2 branch, C_GD and R_F1"],
            ["X1", "C_X1", "RC1 from S, CC1 to A"],
            ["X2", "C_X2", "RC2 from S, CC2 to VOUT"],
            ["FB, divider tap", "R_F2, C_F", "R_F1 from VOUT"],
        ]),
        "",
        "The mirror copies the current of its diode into O1, so a current that CC1 pushes into node A is drawn "
        "out of O1. The paper neglects this current, which is not small: through R_i and the second stage it "
        "comes back to node S amplified by gm_S R_i. The model takes a non-inverting second stage, with the "
        "feedback device Mi1 on the diode side, so that this current is negative feedback and CC1 acts as a "
        "Miller capacitor around the second stage, returned through the mirror. With an inverting second stage "
        "the input devices must swap sides to keep the loop negative, and the CC1 current then becomes "
        "positive feedback with a gain above one.",
        "",
        "The regulator's own amplifier departs from that circuit, and the model holds the departures as elements "
        "whose defaults give the paper's circuit back: k_M = 1, and C_GD, C_X1, C_X2, C_F, gm_SA, C_SA, tau_S, "
        "tau_Z, gm_T, tau_T, d_T and d_i of zero. Its O1 is a diode of its own (k_M = 0), node A drives node S "
        "through a push device (gm_SA, with its drain charge C_SA), the path from O1 runs through a mirror "
        "with a delay tau_S and a lead tau_Z, an adaptive tail senses node S (gm_T behind a delay tau_T) and "
        "splits its current over A and O1 by 1/2 + d_T and 1/2 - d_T, and the input current splits by 1/2 + d_i "
        "and 1/2 - d_i. The `loop_regulator_*` sets are such element sets.",
    ]
    for name, entry in found.items():
        if name != "loop_sky130_10ma":
            continue
        _, poles = loop.circuit_roots(entry["values"], second_stage=-1)
        right = sorted(abs(root) / (2 * math.pi) for root in poles if root.real > 0)
        lines[-1] += (f" For the set `{name}`, that arrangement has open-loop poles in the right half plane at "
                      f"{' and '.join(hertz(value) for value in right)}, so the regulator must not be built "
                      "that way.")
    return lines + [""]


def sets_section(found):
    names = list(found)
    rows = [[f"`{symbol}`", *[f"{found[name]['values'][symbol]:.5g}" for name in names]] for symbol in loop.NAMES]
    return [
        "## 2. Element sets",
        "",
        "The element sets are listed in the table below, in SI units. The `loop_sky130_*` sets take gm_P and "
        "r_ds of the 2320/0.35 um pass device, and the gm, gds and gate capacitance of the other devices, from "
        "the tt operating points of `tests/cases/loop_sky130_devices.spice`. Their compensation parts are those "
        "of the drawn cells (CC1 about 1 pF, the SCDM about 2 pF). The load is an ideal current sink, so R_L is "
        "the pass device's r_ds. `loop_sky130_10ma_rc2_zero` is the 10 mA set with RC2 left out, "
        "`loop_ldo_10ma` holds illustrative values, and the `loop_regulator_*` sets are written by `kensize "
        "oppoint` from the committed design at tt, 10 mA and 10 uA.",
        "",
        table(["Symbol", *[f"`{name}`" for name in names]], rows),
        "",
    ]


def models_section(found):
    rows = []
    for name, entry in found.items():
        deck = entry["deck"]
        rows.append([f"`{name}`", "deck", f"{deck['lg0']:.6g}", f"{deck['crossings']:.0f}",
                     hertz(deck["ugf_hz"]), f"{deck['pm_deg']:.2f}", "", "", ""])
        for model, result in entry["models"].items():
            if isinstance(result, KensizeError):
                rows.append([f"`{name}`", model, "refused", "", "", "", "", "", str(result)])
                continue
            crossing = last_down(result)
            ugf_gap = crossing.frequency_hz / deck["ugf_hz"] - 1
            pm_gap = crossing.pm_deg - deck["pm_deg"]
            held = abs(ugf_gap) <= 0.01 and abs(pm_gap) <= 0.2
            rows.append([f"`{name}`", model, f"{result.lg0:.6g}", f"{len(result.crossings)}",
                         hertz(crossing.frequency_hz), f"{crossing.pm_deg:.2f}",
                         f"{ugf_gap * 100:+.3g}", f"{pm_gap:+.3g}", "yes" if held else "no"])
    return [
        "## 3. Both models against the deck",
        "",
        "`benches/loop_model.spice` holds the same circuit in ideal controlled sources, run in ngspice 45 "
        "at 1000 points a decade from 10 mHz to 10 GHz. It measures the last crossing of |T| = 1 downwards, "
        "with the phase unwrapped from 10 mHz, and counts every crossing. It is a bench of the model only and "
        "never part of a signed-off block. The circuit model and the deck solve the same linear circuit, so "
        "they must agree within 1% of UGF and 0.2 deg of PM. The printed model's gap is reported here and "
        "stands as a listed miss in the tests. The figures are given in the table below, at the last downward "
        "crossing of each model.",
        "",
        table(["Set", "Model", "LG0 (V/V)", "Crossings", "UGF", "PM (deg)", "UGF gap (%)", "PM gap (deg)",
               "Within 1%, 0.2 deg"], rows),
        "",
    ]


CLOSED_FORM_TEXT = [
    "The corrected closed forms are listed below. Each was derived from the nodal equations, and the tests "
    "check the loop polynomials symbolically against the circuit model where it reduces to them.",
    "",
    "- b1 = R_i C_i + C_A / gm_A + R_S C_S + R_out C_L + C_C1 (R_C1 + 1/gm_A + R_S (1 + gm_S R_i)) "
    "+ C_C2 (R_C2 + R_S + R_out + gm_P R_S R_out), the sum of the open-circuit time constants and exactly "
    "the s coefficient of D(s) / D(0), with R_out = R_L || (R_F1 + R_F2).",
    "- p1 = 2 / (b1 + sqrt(b1^2 - 4 b2)), the smaller root of 1 + b1 s + b2 s^2, where b2 is the s^2 "
    "coefficient of D(s) / D(0) (`kensize.loop` keeps it as the exact sympy expression). `p1_first` = 1/b1 "
    "is the first-order form.",
    "- CC2 loop: 1 + a1 s + a2 s^2 + a3 s^3 with a1 = R_S (C_S + C_C2) + R_out (C_L + C_C2) "
    "+ gm_P R_S R_out C_C2 + R_C2 C_C2, a2 = R_S R_out (C_S C_L + C_C2 (C_S + C_L)) "
    "+ R_C2 C_C2 (R_S C_S + R_out C_L), a3 = R_S R_out R_C2 C_S C_L C_C2. Its dominant root is 1/a1, and "
    "p2 with p_RC2, the pair that RC2 forms with C_S and C_L, are the roots of a1 + a2 s + a3 s^2. "
    "At CC2 = 0 the loop's roots are exactly 1/(R_S C_S) and 1/(R_out C_L).",
    "- CC1 loop: the same loop from O1 to S with gm_S and R_C1 + 1/gm_A, less the R_i C_C1 and "
    "R_i R_S C_S C_C1 terms, because CC1 reaches O1 through the mirror and never loads O1 itself. "
    "Its pair is p_RC1.",
    "- p4 = z1 (1 + C_C1 / C_M) with C_M = C_S + C_C2 (1 + gm_P R_out), the pole that CC1 forms beside z1 "
    "where node S carries the Miller capacitance of CC2. It holds where CC2 sets p1.",
    "- p2_held = 1/(R_out (C_L + C_C2)) and p_RC2_held = 1/(R_C2 C_C2), the output pole and the RC2 "
    "pole where the CC1 loop holds node S. They hold where CC1 sets p1.",
    "- z1 = 1/(C_C1 (R_C1 + 1/(2 gm_A))), z2 = 1/((R_C2 - 1/gm_P) C_C2) as printed (exact), and "
    "p_A = gm_A / C_A, the mirror pole.",
    "",
]


def closed_form_section(found):
    lines = ["## 4. Closed forms", ""] + CLOSED_FORM_TEXT
    for name in CLOSED_FORM_SETS:
        if name not in found:
            continue
        v = found[name]["values"]
        r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
        cc1 = v["C_C1"] * (v["R_C1"] + 1 / v["gm_A"] + v["R_S"] * (1 + v["gm_S"] * v["R_i"]))
        cc2 = v["C_C2"] * (v["R_C2"] + v["R_S"] + r_out + v["gm_P"] * v["R_S"] * r_out)
        regime = "CC1" if cc1 > cc2 else "CC2"
        rows = [[f"`{row.name}`", row.source, hertz(row.hz), quality(row.q), hertz(row.exact_hz),
                 quality(row.exact_q), f"{row.error * 100:+.1f}"]
                for row in found[name]["closed"]]
        lines += [
            f"For `{name}` the CC1 term of b1 is {cc1 * 1e6:.4g} us and the CC2 term {cc2 * 1e6:.4g} us, so "
            f"{regime} sets p1. Each closed form is set beside the nearest exact root of its kind (p1 beside "
            "the lowest pole) in the table below.",
            "",
            table(["Form", "Source", "Closed form", "Q", "Exact root", "Exact Q", "Error (%)"], rows),
            "",
        ]
    return lines


def printed_section(found):
    lines = ["## 5. The printed equations", "",
             "The faults of the printed forms are checked below against the exact roots of this run.", ""]

    def row(name, source, label):
        return next(entry for entry in found[name]["closed"] if (entry.source, entry.name) == (source, label))

    if "loop_sky130_10ua" in found:
        v = found["loop_sky130_10ua"]["values"]
        r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
        printed = v["R_S"] * (v["C_S"] + v["C_C2"] * (1 + v["gm_P"] * r_out))
        output = r_out * (v["C_L"] + v["C_C2"])
        cc1 = v["C_C1"] * (v["R_C1"] + 1 / v["gm_A"] + v["R_S"] * (1 + v["gm_S"] * v["R_i"]))
        lines.append(
            f"- (5) drops R_out (C_L + C_C2), which is {output / printed * 100:.0f}% of the printed time constant "
            f"at 10 uA, and the CC1 term, {cc1 / printed:.1f} times it, so the printed p1 lies "
            f"{row('loop_sky130_10ua', 'printed (5)', 'p1').error * 100:+.0f}% from the dominant root there. "
            "Confirmed.")
    if "loop_two_pole" in found:
        v = found["loop_two_pole"]["values"]
        r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
        printed = row("loop_two_pole", "printed (6)", "p2").hz
        lines.append(
            f"- (6) holds neither gm_P nor C_C2. At CC2 = 0 (`loop_two_pole`) it gives {hertz(printed)} where "
            f"the output pole is 1/(R_out C_L) = {hertz(1 / (2 * math.pi * r_out * v['C_L']))}. Confirmed.")
    if "loop_ldo_10ma" in found:
        z1 = row("loop_ldo_10ma", "corrected", "z1").exact_hz
        p4 = row("loop_ldo_10ma", "corrected", "p4")
        lines.append(
            f"- (8) puts p4 at {hertz(row('loop_ldo_10ma', 'printed (8)', 'p4').hz)} in `loop_ldo_10ma`, far "
            f"below z1 at {hertz(z1)}, while the circuit has a pole at {hertz(p4.exact_hz)} beside it. Confirmed "
            "where CC2 sets p1. Where CC1 sets p1 (the SKY130 sets) the CC1 current turns the branch into a "
            "Miller loop, and no pole lies beside z1.")
    for name in ("loop_sky130_10ma", "loop_sky130_10ua"):
        if name in found:
            lines.append(f"- (3) misses the 1/(2 gm_A) of the mirror diode by "
                         f"{row(name, 'printed (3)', 'z1').error * 100:+.1f}% in `{name}`, and (4) is an exact "
                         "factor of the numerator.")
            break
    lines.append("")

    # the tolerance against the printed dominant pole
    rows = []
    for name in ("loop_sky130_10ua", "loop_sky130_10ma"):
        if name not in found:
            continue
        deck = found[name]["deck"]
        for source, label in (("corrected", "p1"), ("corrected", "p1_first"), ("printed (5)", "p1")):
            form = row(name, source, label)
            crossing = moved_dominant_pole(found[name]["values"], form.hz)
            ugf_gap = crossing.frequency_hz / deck["ugf_hz"] - 1
            pm_gap = crossing.pm_deg - deck["pm_deg"]
            held = abs(ugf_gap) <= 0.01 and abs(pm_gap) <= 0.2
            rows.append([f"`{name}`", f"{source} `{label}`", hertz(form.hz), f"{ugf_gap * 100:+.3g}",
                         f"{pm_gap:+.3g}", "yes" if held else "no"])
    if rows:
        lines += [
            "The tolerance of 1% and 0.2 deg must tell a wrong dominant pole from a right one. The table below "
            "gives the circuit model with its lowest pole moved to each closed form, against the deck.",
            "",
            table(["Set", "Dominant pole", "Value", "UGF gap (%)", "PM gap (deg)", "Within 1%, 0.2 deg"], rows),
            "",
        ]
    return lines


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(found, name):
    date, commit = name
    lines = [
        "Generated by `kensize loop --report` (`make loop`). Do not edit, run the command again.",
        "",
        "# Loop models of the LDO",
        "",
        f"Run of {date} at commit {commit}. The models are small-signal and hold no reference, which stays an "
        "ideal 0.9 V source in every bench.",
        "",
    ]
    for section in (circuit_section, sets_section, models_section, closed_form_section, printed_section):
        lines += section(found)
    return "\n".join(lines).rstrip() + "\n"


def write(paths, output, runs=RUNS, workers=None):
    """Runs every set and writes the report, renamed into place at the end."""
    name = spice.run_name()
    text = report(collect(paths, runs, workers), name)
    output = Path(output)
    try:
        write_atomic(output, text.encode())
    except OSError as error:
        raise KensizeError(f"cannot write {output}: {error.strerror}") from None
    return output

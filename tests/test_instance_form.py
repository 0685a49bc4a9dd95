from pathlib import Path

import pytest

import spice_run
from mamlog.design import load

ROOT = Path(__file__).resolve().parents[1]
CASES = spice_run.CASES / "forms"
DESIGN = load(ROOT / "designs" / "lmv.toml").lmv_core

LEAST_Q = 15.0  # at 2.44 GHz, tt, of one instance

# Operating points of one device of each pair in the hand-sized core: 2.4 mA split between the two
# sides, V_DS from the headroom table at tt, and the fits' source-to-bulk voltages.
CROSS = {"current_per_um": 1.2e-3 / DESIGN.cross.width, "vds": 0.7, "vsb": 0.7}
SWITCH = {"current_per_um": 1.2e-3 / DESIGN.switch.width, "vds": 0.2, "vsb": 0.5}


# DECKS

def deck(template, candidates, measures, currents=()):
    text = (CASES / template).read_text()
    for marker, lines in (("* CANDIDATES", candidates), ("* MEASURES", measures), ("* CURRENTS", currents)):
        if marker in text:
            text = text.replace(marker, "\n".join(lines))
    return text


def quality(folder, template, candidates, measures, names, currents=()):
    spice_run.prepare(folder, deck(template, candidates, measures, currents))
    result = spice_run.run(folder)
    assert result.returncode == 0, result.log[-2000:]
    return spice_run.values(result.log, names)


def varactor_q(folder, counts, length=DESIGN.varactor.length, finger=DESIGN.varactor.instance_width
               / DESIGN.varactor.instance_fingers):
    """Q of one varactor instance of each finger count at vtune 0 and V_GS 1 V."""
    candidates, measures = [], []
    for fingers in counts:
        candidates += [f"Vg{fingers} g{fingers} 0 dc 1 ac 1",
                       f"XV{fingers} t g{fingers} t 0 sg13_hv_nmos w={fingers * finger:g}e-6 l={length:g}e-6 "
                       f"ng={fingers} rfmode=1 pre_layout=1"]
        measures += [f"let q{fingers} = imag(i(vg{fingers}))/real(i(vg{fingers}))", f"echo q{fingers} = $&q{fingers}"]
    found = quality(folder, "varactor_q.spice", candidates, measures, [f"q{fingers}" for fingers in counts])
    return {fingers: found[f"q{fingers}"] for fingers in counts}


def gate_q(folder, record, point, counts):
    """Q of the gate of one instance of each finger count, at the pair's current density."""
    finger = record.instance_width / record.instance_fingers
    candidates, measures, currents = [], [], []
    for fingers in counts:
        target = point["current_per_um"] * fingers * finger
        candidates += [
            f"Vd{fingers} d{fingers} 0 dc {point['vds']:g}",
            f"Vb{fingers} b{fingers} 0 dc {-point['vsb']:g}",
            f"Hsense{fingers} sense{fingers} 0 Vd{fingers} 1e4",
            f"Vref{fingers} ref{fingers} 0 dc {-target * 1e4:g}",
            f"Bservo{fingers} servo{fingers} 0 v = min(max(100 * (v(sense{fingers}) - v(ref{fingers})), 0), 3)",
            f"Lchoke{fingers} servo{fingers} g{fingers} 1",
            f"Cdrive{fingers} g{fingers} a{fingers} 1",
            f"Va{fingers} a{fingers} 0 dc 0 ac 1",
            f"XM{fingers} d{fingers} g{fingers} 0 b{fingers} {record.model} w={fingers * finger:g}e-6 "
            f"l={record.length:g}e-6 ng={fingers} rfmode=1 pre_layout=1",
        ]
        currents += [f"let id{fingers} = -i(vd{fingers})", f"echo id{fingers} = $&id{fingers}"]
        measures += [f"let q{fingers} = imag(i(va{fingers}))/real(i(va{fingers}))", f"echo q{fingers} = $&q{fingers}"]
    names = [f"q{fingers}" for fingers in counts] + [f"id{fingers}" for fingers in counts]
    found = quality(folder, "gate_q.spice", candidates, measures, names, currents)
    for fingers in counts:
        target = point["current_per_um"] * fingers * finger
        assert found[f"id{fingers}"] == pytest.approx(target, rel=0.01), f"{fingers} fingers off their current"
    return {fingers: found[f"q{fingers}"] for fingers in counts}


# THE RULE OF THE DEFAULT FORM

# Each instance holds the most fingers that keep its Q at 2.44 GHz (tt) at 15 or more: the
# varactor at vtune 0 and V_GS 1 V, each pair at its operating point. More instances than that
# add fringe capacitance and area for no loss that matters; fewer let the card's gate resistance
# offset take the tank's Q.

def test_the_varactor_instance_holds_the_most_fingers_with_a_q_of_15(tmp_path):
    each = DESIGN.varactor.instance_fingers
    found = varactor_q(tmp_path, (each, each + 1))
    print(f"\nvaractor instance at vtune 0, V_GS 1 V, tt: Q {found[each]:.1f} with {each} fingers, "
          f"{found[each + 1]:.1f} with {each + 1}")
    assert found[each] >= LEAST_Q
    assert found[each + 1] < LEAST_Q


def test_the_cross_pair_instance_holds_the_most_fingers_with_a_q_of_15(tmp_path):
    each = DESIGN.cross.instance_fingers
    found = gate_q(tmp_path, DESIGN.cross, CROSS, (each, each + 1))
    print(f"\ncross pair instance at tt: gate Q {found[each]:.1f} with {each} fingers, {found[each + 1]:.1f} with {each + 1}")
    assert found[each] >= LEAST_Q
    assert found[each + 1] < LEAST_Q


def test_the_switching_pair_is_one_instance_with_a_q_of_15(tmp_path):
    assert DESIGN.switch.instances == 1
    each = DESIGN.switch.instance_fingers
    found = gate_q(tmp_path, DESIGN.switch, SWITCH, (each,))
    print(f"\nswitching pair instance at tt: gate Q {found[each]:.1f} with {each} fingers")
    assert found[each] >= LEAST_Q


def test_the_q_falls_with_the_fingers_of_an_instance(tmp_path):
    # the measure's sense: the card's offset is shared by more fingers, and their capacitance grows
    found = varactor_q(tmp_path, (1, 2, 4, 36))
    assert found[1] > found[2] > found[4] > found[36]
    assert found[36] == pytest.approx(2.3, rel=0.05)
    assert found[1] == pytest.approx(25.5, rel=0.05)


def test_a_missing_deck_marker_or_value_fails(tmp_path):
    with pytest.raises(spice_run.SpiceRunError, match="no line 'q2 = ...'"):
        quality(tmp_path, "varactor_q.spice", [], ["echo nothing"], ["q2"])

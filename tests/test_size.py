import math
import os
import shutil
import subprocess
import sys

import pytest

import spice_run
from mamlog import design
from mamlog.fit import table
from mamlog.gp import crosscheck, report, size
from mamlog.gp import model as lmv
from mamlog.gp.solver import Infeasible

ROOT = spice_run.CASES.parent.parent
LIMITS = ROOT / "signoff" / "lmv.limits.toml"
LOCAL_TRIALS = 300


def build_model(limits=LIMITS):
    from mamlog import commutation

    return lmv.Model(table.load(ROOT / "models" / "fits.toml"), commutation.load(ROOT / "models" / "commutation.toml")
                     .monomial, design.load(ROOT / "designs" / "hand.toml"), lmv.corners(limits),
                     lmv.limits(limits))


@pytest.fixture(scope="module")
def model():
    return build_model()


@pytest.fixture(scope="module")
def sized(model):
    return size.size(model, size.start_point(model))


def test_the_gp_sizes_a_feasible_tile(model, sized):
    _, slacks = size.evaluate(model, size.independent(model, sized.values))
    broken = [(name, slack) for name, slack in slacks if slack > size.FEASIBLE]
    assert not broken
    assert sized.objective >= 1.0
    assert sized.objective <= sized.relaxed_objective * 1.05
    assert "total current" in [name for name, _ in slacks]
    print(f"\nDSB NF (GP form) {10 * math.log10(sized.objective):.3f} dB, {sized.evaluations} evaluations, "
          f"{sized.seconds:.0f} s of CPU; active: {', '.join(sized.active)}")


def test_the_sized_instance_is_a_legal_design(sized):
    text = design.dumps(sized.design, size.HEADER)
    again = design.loads(text)
    assert again == sized.design
    core = again.lmv_core
    for record in (core.switch, core.cross, core.varactor):
        assert record.fingers % record.instances == 0
    assert core.tank.turns % 2 == 0


def test_every_prediction_is_printed(model, sized):
    figures = report.figures(model, sized.values)
    names = {(figure.name, figure.corner) for figure in figures}
    for corner in model.corners:
        for wanted in ("tank frequency, vtune 0", "tank frequency, vtune VDD", "start-up loop gain, vtune 0",
                       "tuning gain at 2.44 GHz", "gain with 2/pi", "gain with the commutation factor"):
            assert (wanted, corner) in names
    assert ("pushing by the core current", "tt") in names
    text = report.markdown(model, sized.values)
    assert text.count("\n") == len(figures) + 2


def test_the_start_up_margin_holds_at_every_corner(model, sized):
    for figure in report.figures(model, sized.values):
        if figure.name.startswith("start-up loop gain"):
            assert figure.value >= lmv.ALPHA_LO * (1 - 1e-3), figure


def test_optuna_finds_no_better_point_near_the_optimum(model, sized):
    check = crosscheck.run(model, sized.values, sized.objective, sized.evaluations, trials=LOCAL_TRIALS,
                           span=crosscheck.SPAN)
    print("\n" + crosscheck.summary(check))
    assert check.feasible > 0
    assert not check.beats_gp


def test_a_current_limit_just_past_the_least_core_current_is_infeasible_and_named(tmp_path):
    # the core current can't go under the npn13G2 fit's 0.8 mA, so with the bias budget of 0.15 mA a supply
    # limit of 0.949 mA can't be met
    limits = tmp_path / "lmv.limits.toml"
    text = LIMITS.read_text()
    assert "max = 3.0\n" in text
    limits.write_text(text.replace("max = 3.0\n", "max = 0.949\n"))
    model = build_model(limits)
    with pytest.raises(Infeasible) as caught:
        size.size(model, size.start_point(model))
    assert "total current" in caught.value.binding


def test_an_infeasible_size_writes_nothing(tmp_path):
    limits = tmp_path / "lmv.limits.toml"
    limits.write_text(LIMITS.read_text().replace("max = 3.0\n", "max = 0.949\n"))
    out = tmp_path / "sized.toml"
    report_path = tmp_path / "predictions.md"
    finished = subprocess.run([sys.executable, "-m", "mamlog.cli", "size", "--base", str(ROOT / "designs" / "hand.toml"),
                               "--out", str(out), "--report", str(report_path), "--limits", str(limits)],
                              cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert finished.returncode == 1
    assert "infeasible" in finished.stderr and "total current" in finished.stderr
    assert "Nothing was written" in finished.stderr
    assert not out.exists() and not report_path.exists()


# GAIN AGAINST A CONVERSION RUN

def reference_point(model):
    """The middle point of the commutation factor's reference set (R_L, R_o and C_IF each inside the grid),
    a recorded transient conversion run at ss_hot of the hand-sized core with those loads."""
    from mamlog import commutation, conversion

    table = commutation.load(ROOT / "models" / "commutation.toml")
    point = sorted(table.points, key=lambda p: (p.r_load, p.r_series, p.c_if))[len(table.points) // 2]
    hand = size.start_point(model)
    values = size.complete(model, dict(size.independent(model, hand), r_load=point.r_load, r_series=point.r_series,
                                       c_if=point.c_if, lg=conversion.LG))
    return point, values


def predicted_gain(model, values):
    from mamlog.gp import report as module

    return 20 * math.log10(module.bench_gain(model, values, "ss_hot", model.factor(values)))


def test_the_gain_expression_against_a_conversion_run(model):
    point, values = reference_point(model)
    predicted = predicted_gain(model, values)
    row = report.compare("gain", "ss_hot", predicted, point.gain_db)
    print(f"\nss_hot, R_L {point.r_load:.0f} ohm, R_o {point.r_series:.0f} ohm, C_IF {point.c_if * 1e12:.2f} pF: "
          f"predicted {predicted:.2f} dB, conversion run {point.gain_db:.2f} dB")
    # The miss rule's 3 dB catches a factor of 2 in the gain (6 dB) in either sense, since the clean
    # prediction reads 2.3 dB low here (k 1.0 dB low, inside its fit's 11 %, and G_m 1.4 dB low).
    assert not report.misses([row])


def test_a_doubled_gain_model_shows_as_a_listed_gain_miss(tmp_path, model):
    import importlib.util

    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "mamlog", tree / "mamlog", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(tree), "-i", str(ROOT / "tests" / "faults" / "gain_doubled.patch")],
                   check=True)
    spec = importlib.util.spec_from_file_location("patched_model", tree / "mamlog" / "gp" / "model.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    doubled = patched.Model(model.fits, model.commutation, model.base, model.corners, model.limits)
    point, values = reference_point(model)
    clean = predicted_gain(model, values)
    planted = predicted_gain(doubled, values)
    assert planted == pytest.approx(clean + 20 * math.log10(2), abs=1e-9)
    listed = report.misses([report.compare("gain", "ss_hot", planted, point.gain_db)])
    assert listed and listed[0].startswith("gain at ss_hot")

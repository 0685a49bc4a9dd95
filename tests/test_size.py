import math
import os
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
                     .monomial, design.load(spice_run.CASES / "gp" / "hand.toml"), lmv.corners(limits),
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
    finished = subprocess.run([sys.executable, "-m", "mamlog.cli", "size", "--base", str(spice_run.CASES / "gp" / "hand.toml"),
                               "--out", str(out), "--report", str(report_path), "--limits", str(limits)],
                              cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert finished.returncode == 1
    assert "infeasible" in finished.stderr and "total current" in finished.stderr
    assert "Nothing was written" in finished.stderr
    assert not out.exists() and not report_path.exists()

import math
import time
from dataclasses import dataclass

from mamlog.fit.monomial import FitError
from mamlog.gp import model as lmv
from mamlog.gp.size import FEASIBLE, evaluate

SEED = 20261221
TRIALS = 3000
SPAN = 0.05  # of the box about the GP optimum of the local search
WITHIN_DB = 0.1  # of the GP's optimum, for the count of evaluations that reach it
TOLERANCE = 1e-3  # relative, of the objective: the solver's stopping rule summed over its rounds, with room
OUTSIDE = 1e3  # the objective of a trial outside a fit, which also counts as infeasible


@dataclass(frozen=True)
class CrossCheck:
    gp_objective: float
    gp_evaluations: int
    best: float | None  # optuna's best feasible objective, None where no trial was feasible
    feasible: int  # trials that met every constraint
    trials: int
    reached: int | None  # the first trial within WITHIN_DB of the GP optimum, or None
    seconds: float
    span: float | None  # of the box about the GP optimum, or None for the whole ranges

    @property
    def beats_gp(self):
        """Whether optuna found a feasible point better than the GP's by more than the tolerance."""
        return self.best is not None and self.best < self.gp_objective * (1 - TOLERANCE)


def search_space(model, fixed, centre=None, span=None):
    """(name, low, high) of every sizing variable that is not held: its whole range, or with span a box
    of a factor 1 + span either side of the centre's value, inside that range."""
    found = []
    for variable in lmv.design_variables(model.fits):
        if variable.name in fixed:
            continue
        low, high = variable.low, variable.high
        if span is not None:
            low = max(low, centre[variable.name] / (1 + span))
            high = min(high, centre[variable.name] * (1 + span))
        found.append((variable.name, low, high))
    return found


def run(model, gp_values, gp_objective, gp_evaluations, trials=TRIALS, seed=SEED, span=None):
    """An optuna TPE search of the model's continuous sizes with the GP's counts held, from a fixed seed.

    A trial is feasible when every constraint holds to FEASIBLE in log space. A trial whose point
    lies outside a fit is infeasible. With span the search keeps to a box about the GP's optimum.
    """
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    fixed = {variable.name: gp_values[variable.name] for variable in lmv.design_variables(model.fits)
             if variable.whole}
    space = search_space(model, fixed, gp_values, span)
    began = time.process_time()
    record = {"best": None, "feasible": 0, "reached": None}
    target = gp_objective * 10 ** (WITHIN_DB / 10)

    def objective(trial):
        point = dict(fixed)
        for name, low, high in space:
            point[name] = trial.suggest_float(name, low, high, log=True)
        try:
            value, misses = evaluate(model, point)
        except (FitError, ZeroDivisionError, ValueError, OverflowError):
            trial.set_constraint("violation", 1.0)
            return OUTSIDE
        violation = max(slack for _, slack in misses)
        trial.set_constraint("violation", violation - FEASIBLE)
        if violation <= FEASIBLE:
            record["feasible"] += 1
            if record["best"] is None or value < record["best"]:
                record["best"] = value
            if record["reached"] is None and value <= target:
                record["reached"] = trial.number + 1
        return value

    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials)
    return CrossCheck(gp_objective, gp_evaluations, record["best"], record["feasible"], trials, record["reached"],
                      time.process_time() - began, span)


def summary(check):
    gp_db = 10 * math.log10(check.gp_objective)
    where = "the whole ranges" if check.span is None else f"a box of a factor {1 + check.span:g} about the GP optimum"
    lines = [f"Cross-check over {where}.",
             f"GP optimum: {check.gp_objective:.5g} ({gp_db:.3f} dB) after {check.gp_evaluations} solver evaluations."]
    if check.best is None:
        lines.append(f"optuna: no feasible point in {check.trials} trials (seed {SEED}).")
    else:
        lines.append(f"optuna: best feasible {check.best:.5g} ({10 * math.log10(check.best):.3f} dB), "
                     f"{check.feasible} of {check.trials} trials feasible (seed {SEED}), {check.seconds:.0f} s of CPU.")
    if check.reached is None:
        lines.append(f"optuna did not come within {WITHIN_DB} dB of the GP optimum in {check.trials} trials, so "
                     f"the ratio of evaluations is over {check.trials / check.gp_evaluations:.3g}.")
    else:
        lines.append(f"optuna came within {WITHIN_DB} dB of the GP optimum at trial {check.reached}, "
                     f"{check.reached / check.gp_evaluations:.3g} times the GP's evaluations.")
    lines.append("A better feasible point than the GP's: " + ("yes, the cross-check fails." if check.beats_gp else "no."))
    return "\n".join(lines)

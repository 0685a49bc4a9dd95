import math
import numbers
from dataclasses import dataclass, field

import numpy as np
import sympy
from scipy.optimize import minimize

from mamlog.gp.posy import Posy

TOLERANCE = 1e-6  # of a constraint in log space, about 1 ppm of its value
PHASE_ONE_MARGIN = 1e-4  # log-space slack that phase I must reach below zero before phase II starts
ITERATIONS = 60  # condensation rounds of a signomial problem
SOLVER_ITERATIONS = 500  # SLSQP iterations of one convex problem
PHASE_ONE_PASSES = 3  # of phase I from its own last point
CONVERGED = 1e-4  # relative change of the objective between rounds


class GpError(ValueError):
    pass


class Infeasible(GpError):
    def __init__(self, binding, slack, values=None, evaluations=0):
        self.binding = binding  # names of the constraints that bind at the least violation
        self.slack = slack  # the factor by which the least-violated problem misses, 1 + ...
        self.values = values  # the point of least violation
        self.evaluations = evaluations  # of the solver, up to the refusal
        names = ", ".join(binding)
        super().__init__(f"no feasible point: the constraints miss by a factor of {slack:.4g} at best, "
                         f"bound by {names}")


# POSYNOMIALS

@dataclass(frozen=True)
class Posynomial:
    """Sum of c_k prod x_i^a_ki, held as log coefficients and an exponent matrix over the problem's variables."""

    logs: np.ndarray  # log c_k
    exponents: np.ndarray  # terms by variables

    def log_value(self, y):
        """log of the value at log-variables y, with its gradient in y."""
        powers = self.exponents @ y + self.logs
        top = powers.max()
        weights = np.exp(powers - top)
        total = weights.sum()
        return top + math.log(total), (weights / total) @ self.exponents

    def divide(self, monomial):
        """This posynomial over a one-term posynomial."""
        if len(monomial.logs) != 1:
            raise GpError("a posynomial can be divided by a monomial only")
        return Posynomial(self.logs - monomial.logs[0], self.exponents - monomial.exponents[0])

    def condense(self, y):
        """The monomial that touches this posynomial at y and lies under it everywhere (AM-GM)."""
        powers = self.exponents @ y + self.logs
        weights = np.exp(powers - powers.max())
        weights /= weights.sum()
        keep = weights > 0
        exponents = weights[keep] @ self.exponents[keep]
        log_constant = float(np.sum(weights[keep] * (self.logs[keep] - np.log(weights[keep]))))
        return Posynomial(np.array([log_constant]), exponents[None, :])


class Rows:
    """Many posynomials evaluated together: log values and their gradients, for the solver's calls."""

    def __init__(self, posynomials, width):
        self.count = len(posynomials)
        sizes = [len(row.logs) for row in posynomials]
        self.starts = np.cumsum([0, *sizes[:-1]]).astype(int)
        self.logs = np.concatenate([row.logs for row in posynomials]) if posynomials else np.zeros(0)
        self.exponents = (np.vstack([row.exponents for row in posynomials]) if posynomials
                          else np.zeros((0, width)))
        self.owner = np.repeat(np.arange(self.count), sizes)
        self._at = None

    def _evaluate(self, y):
        if self._at is not None and np.array_equal(self._at, y):
            return self._cached
        powers = self.exponents @ y + self.logs
        top = np.maximum.reduceat(powers, self.starts) if self.count else np.zeros(0)
        weights = np.exp(powers - top[self.owner])
        totals = np.add.reduceat(weights, self.starts) if self.count else np.zeros(0)
        values = top + np.log(totals)
        shares = weights / totals[self.owner]
        gradients = np.add.reduceat(shares[:, None] * self.exponents, self.starts, axis=0) if self.count \
            else np.zeros((0, len(y)))
        self._at, self._cached = y.copy(), (values, gradients)
        return self._cached

    def values(self, y):
        return self._evaluate(y)[0]

    def gradients(self, y):
        return self._evaluate(y)[1]


def terms(expression, symbols):
    """(coefficient, exponent vector) of every term of an expanded expression in the given symbols."""
    index = {symbol: position for position, symbol in enumerate(symbols)}
    found = []
    for term in sympy.Add.make_args(sympy.expand(expression)):
        coefficient, rest = term.as_coeff_Mul()
        vector = np.zeros(len(symbols))
        for base, power in rest.as_powers_dict().items():
            if base == 1:
                continue
            if base.is_number and power.is_number:
                coefficient = coefficient * base ** power
                continue
            if base not in index:
                raise GpError(f"{base} in {term} is not a variable of the problem")
            if not power.is_number:
                raise GpError(f"the power {power} in {term} is not a number")
            vector[index[base]] += float(power)
        if not coefficient.is_number or not coefficient.is_real:
            raise GpError(f"{term} has no real coefficient")
        found.append((float(coefficient), vector))
    if not found:
        raise GpError("an empty expression")
    return found


def posynomial(expression, symbols):
    """A posynomial over the given variables, from a Posy, a positive number or a sympy expression."""
    if isinstance(expression, Posy):
        index = {str(symbol): position for position, symbol in enumerate(symbols)}
        found = []
        for coefficient, powers in expression.items():
            vector = np.zeros(len(symbols))
            for name, power in powers.items():
                if name not in index:
                    raise GpError(f"{name} is not a variable of the problem")
                vector[index[name]] += power
            found.append((coefficient, vector))
    elif isinstance(expression, numbers.Real) and not isinstance(expression, bool):
        found = [(float(expression), np.zeros(len(symbols)))]
    else:
        found = terms(sympy.sympify(expression), symbols)
    negative = [value for value, _ in found if not value > 0 or not math.isfinite(value)]
    if negative:
        raise GpError(f"{expression} has a term with coefficient {negative[0]:g}, so it is not a posynomial")
    return Posynomial(np.log([value for value, _ in found]), np.array([vector for _, vector in found]))


# PROBLEM

@dataclass(frozen=True)
class Constraint:
    """left <= right, or left == right, where both sides are posynomials. A right side of more than
    one term makes an inequality a signomial one, which is condensed to a monomial at each round.
    An equality is held exactly by the solver."""

    name: str
    left: object  # Posy, number or sympy expression
    right: object
    equal: bool = False


@dataclass
class Problem:
    variables: dict  # name or symbol: (low, high), positive
    objective: object
    constraints: list = field(default_factory=list)

    def at_most(self, name, left, right):
        self.constraints.append(Constraint(name, left, right))

    def equal(self, name, left, right):
        self.constraints.append(Constraint(name, left, right, equal=True))

    def compiled(self, trace=None):
        return Compiled(self, trace)


@dataclass(frozen=True)
class Result:
    values: dict  # symbol: value
    objective: float
    rounds: int  # condensation rounds
    evaluations: int  # objective and constraint evaluations of the solver, over all rounds
    signomial: bool


class Compiled:
    """A problem with its posynomials compiled once, so that each round only condenses."""

    def __init__(self, problem, trace=None):
        self.trace = trace  # called with a line of progress after each phase
        self.symbols = list(problem.variables)
        self.bounds = []
        for symbol in self.symbols:
            low, high = problem.variables[symbol]
            if not 0 < low <= high or not math.isfinite(high):
                raise GpError(f"the range of {symbol} is {low:g} to {high:g}")
            self.bounds.append((math.log(low), math.log(high)))
        self.objective = posynomial(problem.objective, self.symbols)
        self.names, self.left, self.right = [], [], []
        self.equal_names, self.equal_left, self.equal_right = [], [], []
        for constraint in problem.constraints:
            try:
                left = posynomial(constraint.left, self.symbols)
                right = posynomial(constraint.right, self.symbols)
            except GpError as error:
                raise GpError(f"constraint {constraint.name}: {error}") from None
            if constraint.equal:
                self.equal_names.append(constraint.name)
                self.equal_left.append(left)
                self.equal_right.append(right)
            else:
                self.names.append(constraint.name)
                self.left.append(left)
                self.right.append(right)
        self.signomial = bool(self.equal_names) or any(len(right.logs) > 1 for right in self.right)

    def index(self, symbol):
        return self.symbols.index(symbol)

    def point(self, values):
        return np.array([math.log(values[symbol]) for symbol in self.symbols])

    def levels(self, y):
        """log(left / right) of every inequality at y, positive where it is broken."""
        return Rows(self.left, len(y)).values(y) - Rows(self.right, len(y)).values(y)

    def residuals(self, y):
        """log(left / right) of every equality at y."""
        if not self.equal_names:
            return np.zeros(0)
        return Rows(self.equal_left, len(y)).values(y) - Rows(self.equal_right, len(y)).values(y)

    def condensed(self, y):
        return [left.divide(right if len(right.logs) == 1 else right.condense(y))
                for left, right in zip(self.left, self.right)]

    def equalities(self):
        if not self.equal_names:
            return None
        return Difference(Rows(self.equal_left, len(self.symbols)), Rows(self.equal_right, len(self.symbols)))

    def solve(self, start=None, fixed=None):
        """The optimum, by rounds of convex problems in log space, each from the last round's point.

        Each round condenses the signomial right sides at the last point (so that the round's
        problem lies inside the true one), finds a feasible point by phase I, and minimises the
        objective from it. An infeasible round returns the point of least violation, and the next
        round condenses there; a problem still infeasible when that point stops moving is refused
        with the constraints that bind at it.
        """
        fixed = fixed or {}
        bounds = list(self.bounds)
        for symbol, value in fixed.items():
            log = math.log(value)
            if not bounds[self.index(symbol)][0] - 1e-12 <= log <= bounds[self.index(symbol)][1] + 1e-12:
                raise GpError(f"{symbol} = {value:g} is outside its range")
            bounds[self.index(symbol)] = (log, log)
        lows = np.array([low for low, _ in bounds])
        highs = np.array([high for _, high in bounds])
        y = (lows + highs) / 2 if start is None else np.clip(self.point(start), lows, highs)
        equalities = self.equalities()

        evaluations = 0
        last = None
        last_slack = math.inf
        for round_number in range(1, ITERATIONS + 1):
            rows = self.condensed(y)
            slack = max(row.log_value(y)[0] for row in rows)
            count = 0
            if slack > TOLERANCE or np.any(np.abs(self.residuals(y)) > TOLERANCE):
                # SLSQP meets the equalities only to its own tolerance, so phase I may take a few passes
                for _ in range(PHASE_ONE_PASSES):
                    slack, y, passed = phase_one(rows, equalities, y, bounds)
                    count += passed
                    if slack <= TOLERANCE and not np.any(np.abs(self.residuals(y)) > TOLERANCE):
                        break
            evaluations += count
            if self.trace:
                self.trace(f"round {round_number}: phase I slack {slack:.3g} after {count} evaluations")
            if slack > TOLERANCE or np.any(np.abs(self.residuals(y)) > TOLERANCE):
                # SLSQP can stall on phase I's least largest violation where the elastic problem, the least
                # sum of violations, still reaches zero; its point then serves
                elastic = self._elastic(rows, y, bounds)
                evaluations += elastic.evaluations
                if elastic.slack - 1 <= TOLERANCE:
                    y = self.point(elastic.values)
                elif last is None and self.signomial and last_slack - slack > 1e-6:
                    last_slack = slack
                    continue
                else:
                    elastic.evaluations = evaluations
                    raise elastic
            y, value, count = phase_two(self.objective, rows, equalities, y, bounds, self.residuals)
            evaluations += count
            if self.trace:
                self.trace(f"round {round_number}: objective {value:.6g} after {count} evaluations")
            if not self.signomial or (last is not None and abs(value - last) <= CONVERGED * abs(last)):
                return Result(self._values(y), value, round_number, evaluations, self.signomial)
            last = value
        return Result(self._values(y), last, ITERATIONS, evaluations, self.signomial)

    def _values(self, y):
        return {symbol: math.exp(value) for symbol, value in zip(self.symbols, y)}

    def _elastic(self, rows, y, bounds):
        """The point of least total violation from y, as an Infeasible that names the constraints in conflict.

        Each row may exceed its limit by its own slack, and the sum of the slacks is minimised, so that a
        row which can be met is met and the names left are those in conflict. A slack of 1 means that the
        point meets every row.
        """
        equalities = self.equalities()
        stacked = Rows(rows, len(y))
        count = stacked.count
        start = np.concatenate([y, np.maximum(stacked.values(y), 0.0) + 1e-3])
        width = len(y)

        calls = [0]

        def objective(z):
            calls[0] += 1
            gradient = np.zeros_like(z)
            gradient[width:] = 1.0
            return z[width:].sum(), gradient

        constraints = [{"type": "ineq", "fun": lambda z: z[width:] - stacked.values(z[:width]),
                        "jac": lambda z: np.hstack([-stacked.gradients(z[:width]), np.eye(count)])}]
        if equalities is not None:
            constraints.append({"type": "eq", "fun": lambda z: equalities.values(z[:width]),
                                "jac": lambda z: np.hstack([equalities.gradients(z[:width]),
                                                            np.zeros((equalities.count, count))])})
        found = minimize(objective, start, jac=True, method="SLSQP", bounds=[*bounds, *([(0.0, None)] * count)],
                         constraints=constraints,
                         options={"maxiter": SOLVER_ITERATIONS, "ftol": 1e-12})
        point = np.clip(found.x[:width], [low for low, _ in bounds], [high for _, high in bounds])
        slacks = np.maximum(stacked.values(point), 0.0)
        residuals = self.residuals(point)
        order = np.argsort(-slacks, kind="stable")
        binding = [self.names[index] for index in order if slacks[index] > 1e-4]
        binding += [name for name, residual in zip(self.equal_names, residuals) if abs(residual) > 1e-4]
        if not binding:
            binding = [self.names[int(np.argmax(stacked.values(y)))]]
        total = float(slacks.sum()) + float(np.abs(residuals).sum())
        return Infeasible(binding, math.exp(total), self._values(point), calls[0])


def phase_one(rows, equalities, y, bounds):
    """The least t with every row <= t, from y; returns t, the point and the evaluations."""
    width = len(y)
    stacked = Rows(rows, width)
    start = np.append(y, stacked.values(y).max() + 1.0)
    count = [0]

    def objective(z):
        count[0] += 1
        gradient = np.zeros_like(z)
        gradient[-1] = 1.0
        return z[-1], gradient

    constraints = [{"type": "ineq", "fun": lambda z: z[-1] - stacked.values(z[:-1]),
                    "jac": lambda z: np.hstack([-stacked.gradients(z[:-1]), np.ones((stacked.count, 1))])}]
    if equalities is not None:
        constraints.append({"type": "eq", "fun": lambda z: equalities.values(z[:-1]),
                            "jac": lambda z: np.hstack([equalities.gradients(z[:-1]),
                                                        np.zeros((equalities.count, 1))])})
    found = minimize(objective, start, jac=True, method="SLSQP", bounds=[*bounds, (None, None)],
                     constraints=constraints, options={"maxiter": SOLVER_ITERATIONS, "ftol": 1e-12})
    z = np.clip(found.x[:-1], [low for low, _ in bounds], [high for _, high in bounds])
    return float(stacked.values(z).max()), z, count[0]


def phase_two(objective, rows, equalities, y, bounds, residuals):
    stacked = Rows(rows, len(y))
    count = [0]

    def value(z):
        count[0] += 1
        return objective.log_value(z)

    constraints = [{"type": "ineq", "fun": lambda z: -stacked.values(z), "jac": lambda z: -stacked.gradients(z)}]
    if equalities is not None:
        constraints.append({"type": "eq", "fun": equalities.values, "jac": equalities.gradients})
    found = minimize(value, y, jac=True, method="SLSQP", bounds=bounds, constraints=constraints,
                     options={"maxiter": SOLVER_ITERATIONS, "ftol": 1e-14})
    z = np.clip(found.x, [low for low, _ in bounds], [high for _, high in bounds])
    if stacked.values(z).max() > TOLERANCE or np.any(np.abs(residuals(z)) > TOLERANCE):
        # SLSQP ended off the feasible set, and the phase I point is feasible, so that point stands
        z = y
    return z, math.exp(objective.log_value(z)[0]), count[0]


class Difference:
    """log(left / right) of many equalities at once."""

    def __init__(self, left, right):
        self.left, self.right = left, right
        self.count = left.count

    def values(self, y):
        return self.left.values(y) - self.right.values(y)

    def gradients(self, y):
        return self.left.gradients(y) - self.right.gradients(y)

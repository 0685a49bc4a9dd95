import math
from collections.abc import Callable
from dataclasses import dataclass, field

import numpy as np


SPAN_SLACK = 0.001  # of a variable's range
TIE = 1e-9  # relative, of two errors that rank as equal


class FitError(ValueError):
    pass


class RangeError(FitError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    unit: str
    low: float
    high: float
    shift: float = 0.0  # the monomial takes x + shift, for a variable that reaches zero or below


@dataclass(frozen=True)
class Monomial:
    """K times the product of (x_i + shift_i)^a_i, valid inside the fitted box only."""

    name: str
    unit: str
    constant: float
    exponents: tuple
    variables: tuple
    max_error: float  # relative, over the fitted points
    rms_error: float
    worst: tuple  # the point of the largest relative error
    points: int
    legal: Callable | None = field(default=None, compare=False, repr=False)  # raises RangeError off the kit's grid

    def __call__(self, **values):
        missing = [variable.name for variable in self.variables if variable.name not in values]
        if missing:
            raise FitError(f"{self.name}: no value for {', '.join(missing)}")
        unknown = sorted(set(values) - {variable.name for variable in self.variables})
        if unknown:
            raise FitError(f"{self.name}: no variable {', '.join(unknown)}")

        result = self.constant
        for variable, exponent in zip(self.variables, self.exponents):
            value = values[variable.name]
            if not math.isfinite(value) or value < variable.low or value > variable.high:
                raise RangeError(
                    f"{self.name}: {variable.name} = {exact(value)} {variable.unit} is outside the fitted range "
                    f"{exact(variable.low)} to {exact(variable.high)} {variable.unit}"
                )
            result *= (value + variable.shift) ** exponent
        if self.legal is not None:
            self.legal(self.name, values)
        return result


def exact(value):
    """The shortest text that reads back as the same float, without a trailing .0."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


# FIT

def fit(name, unit, variables, columns, measured, legal=None):
    """Least squares in log space over the points given as one column per variable, each of
    which must lie inside the declared box and, with legal, on the kit's grid."""
    variables = tuple(variables)
    measured = np.asarray(measured, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if len(columns) != len(variables):
        raise FitError(f"{name}: {len(columns)} columns for {len(variables)} variables")
    if measured.ndim != 1 or any(column.shape != measured.shape for column in columns):
        raise FitError(f"{name}: the columns and the measured values differ in length")
    if len(measured) < len(variables) + 1:
        raise FitError(f"{name}: {len(measured)} points can't fix {len(variables) + 1} coefficients")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        bad = int(np.flatnonzero(~np.isfinite(measured) | (measured <= 0))[0])
        raise FitError(f"{name}: measured value {measured[bad]:g} at point {bad} is not positive")

    shifted = []
    for variable, column in zip(variables, columns):
        values = column + variable.shift
        if np.any(values <= 0) or not np.all(np.isfinite(values)):
            raise FitError(f"{name}: {variable.name} + {variable.shift:g} is not positive at every point")
        shifted.append(values)

    matrix = np.column_stack([np.ones_like(measured)] + [np.log(values) for values in shifted])
    solution, *_ = np.linalg.lstsq(matrix, np.log(measured), rcond=None)

    # the points lie inside the declared box and reach each of its faces to within SPAN_SLACK
    for variable, column in zip(variables, columns):
        reach = SPAN_SLACK * (variable.high - variable.low)
        inside = variable.low <= column.min() and column.max() <= variable.high
        if not inside or column.min() - variable.low > reach or variable.high - column.max() > reach:
            raise FitError(f"{name}: the points of {variable.name} span {exact(column.min())} to "
                           f"{exact(column.max())} {variable.unit}, not the declared {exact(variable.low)} to "
                           f"{exact(variable.high)}")
    if legal is not None:
        for index in range(len(measured)):
            try:
                legal(name, {variable.name: float(column[index]) for variable, column in zip(variables, columns)})
            except RangeError as error:
                raise FitError(f"point {index} of the fit is refused: {error}") from None
    predicted = np.exp(matrix @ solution)
    errors = predicted / measured - 1
    largest, worst = worst_point(errors)
    return Monomial(
        name=name,
        unit=unit,
        constant=float(np.exp(solution[0])),
        exponents=tuple(float(exponent) for exponent in solution[1:]),
        variables=variables,
        max_error=largest,
        rms_error=float(np.sqrt(np.mean(errors**2))),
        worst=tuple(float(column[worst]) for column in columns),
        points=len(measured),
        legal=legal,
    )


def worst_point(errors):
    """The largest relative error by magnitude and its index, the first one on a tie.

    Errors within TIE of the largest count as equal, so that rounding noise in a rerun never moves
    the worst point between points that the model can't tell apart (V_GS does not depend on the finger count).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise FitError("no finite errors to rank")
    size = np.abs(errors)
    index = int(np.flatnonzero(size >= size.max() * (1 - TIE))[0])
    return float(size[index]), index

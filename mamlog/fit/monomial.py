import math
from dataclasses import dataclass

import numpy as np


SPAN_SLACK = 0.001  # of a variable's range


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
                    f"{self.name}: {variable.name} = {value:g} {variable.unit} is outside the fitted range "
                    f"{variable.low:g} to {variable.high:g} {variable.unit}"
                )
            result *= (value + variable.shift) ** exponent
        return result


# FIT

def fit(name, unit, variables, columns, measured):
    """Least squares in log space over the points given as one column per variable."""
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

    # the fit holds over the declared box, which the points must span to within SPAN_SLACK
    for variable, column in zip(variables, columns):
        reach = SPAN_SLACK * (variable.high - variable.low)
        if abs(column.min() - variable.low) > reach or abs(column.max() - variable.high) > reach:
            raise FitError(f"{name}: the points of {variable.name} span {column.min():g} to {column.max():g} "
                           f"{variable.unit}, not the declared {variable.low:g} to {variable.high:g}")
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
    )


def worst_point(errors):
    """The largest relative error by magnitude and its index, the first one on a tie."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise FitError("no finite errors to rank")
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index

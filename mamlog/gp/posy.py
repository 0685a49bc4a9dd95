import math
import numbers

import sympy


class PosyError(TypeError):
    pass


class Posy:
    """A posynomial over named variables, as {exponents: coefficient} with exponents a sorted tuple of
    (name, power). It supports what the model writes (sums, products, quotients by monomials, powers),
    and refuses a difference, so that a posynomial stays one. sympy's expand is slower by two orders."""

    __slots__ = ("terms",)

    def __init__(self, terms):
        self.terms = terms

    @classmethod
    def variable(cls, name):
        return cls({((name, 1.0),): 1.0})

    @classmethod
    def constant(cls, value):
        if not value > 0 or not math.isfinite(value):
            raise PosyError(f"the constant {value!r} is not positive")
        return cls({(): float(value)})

    @property
    def monomial(self):
        return len(self.terms) == 1

    def _lift(self, other):
        if isinstance(other, Posy):
            return other
        if isinstance(other, numbers.Real) and not isinstance(other, bool):
            return Posy.constant(float(other))
        return NotImplemented

    def __add__(self, other):
        if isinstance(other, numbers.Real) and not isinstance(other, bool) and other == 0:
            return self
        other = self._lift(other)
        if other is NotImplemented:
            return other
        found = dict(self.terms)
        for key, value in other.terms.items():
            found[key] = found.get(key, 0.0) + value
        return Posy(found)

    __radd__ = __add__

    def __mul__(self, other):
        other = self._lift(other)
        if other is NotImplemented:
            return other
        found = {}
        for left, a in self.terms.items():
            for right, b in other.terms.items():
                key = _merge(left, right)
                found[key] = found.get(key, 0.0) + a * b
        return Posy(found)

    __rmul__ = __mul__

    def __truediv__(self, other):
        other = self._lift(other)
        if other is NotImplemented:
            return other
        return self * other._inverse()

    def __rtruediv__(self, other):
        other = self._lift(other)
        if other is NotImplemented:
            return other
        return other * self._inverse()

    def _inverse(self):
        if not self.monomial:
            raise PosyError("a posynomial of more than one term can't divide")
        (key, value), = self.terms.items()
        return Posy({tuple((name, -power) for name, power in key): 1.0 / value})

    def __pow__(self, power):
        if not isinstance(power, numbers.Real) or isinstance(power, bool):
            return NotImplemented
        if self.monomial:
            (key, value), = self.terms.items()
            return Posy({tuple((name, p * power) for name, p in key if p * power != 0): value ** power})
        if float(power).is_integer() and power >= 1:
            result = self
            for _ in range(int(power) - 1):
                result = result * self
            return result
        raise PosyError(f"a posynomial of {len(self.terms)} terms can't be raised to {power}")

    def __sub__(self, other):
        raise PosyError("a difference is not a posynomial")

    __rsub__ = __sub__

    def __neg__(self):
        raise PosyError("a negative is not a posynomial")

    def items(self):
        """(coefficient, {name: power}) of every term."""
        return [(value, dict(key)) for key, value in self.terms.items()]


def _merge(left, right):
    if not left:
        return right
    if not right:
        return left
    found = dict(left)
    for name, power in right:
        found[name] = found.get(name, 0.0) + power
    return tuple(sorted((name, power) for name, power in found.items() if power != 0))


def from_sympy(expression, values):
    """A sympy posynomial with each symbol replaced by the Posy or number that values gives for its name."""
    if expression.is_Symbol:
        return values[str(expression)]
    if expression.is_number:
        number = complex(expression)
        if number.imag != 0:
            raise PosyError(f"{expression} is not real")
        return number.real
    if expression.is_Add:
        total = 0.0
        for part in expression.args:
            total = total + from_sympy(part, values)
        return total
    if expression.is_Mul:
        product = 1.0
        for part in expression.args:
            product = product * from_sympy(part, values)
        return product
    if expression.is_Pow:
        base, power = expression.args
        if not power.is_number:
            raise PosyError(f"the power {power} is not a number")
        return from_sympy(base, values) ** float(power)
    raise PosyError(f"{expression} is not a posynomial form")

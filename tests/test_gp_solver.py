import math

import numpy as np
import pytest
import sympy

from mamlog.gp.solver import GpError, Infeasible, Problem, posynomial

x, y, z = sympy.symbols("x y z", positive=True)
BOX = (1e-3, 1e3)


def solve(problem):
    return problem.compiled().solve()


# KNOWN OPTIMA

def test_the_largest_box_of_a_given_surface_is_a_cube():
    # maximise x y z with 2 (xy + xz + yz) <= 6: the cube of side 1 by symmetry and AM-GM
    problem = Problem({x: BOX, y: BOX, z: BOX}, 1 / (x * y * z))
    problem.at_most("surface", 2 * x * y + 2 * x * z + 2 * y * z, 6)
    result = solve(problem)
    assert result.objective == pytest.approx(1.0, rel=1e-6)
    assert [result.values[s] for s in (x, y, z)] == pytest.approx([1.0, 1.0, 1.0], rel=1e-4)


def test_a_box_with_a_floor_and_a_wall_limit():
    # Maximise h w d with 2 (h w + h d) <= 200 and w d <= 50, 0.5 <= h / w <= 2 (the box of the GP tutorial of
    # Boyd, Kim, Vandenberghe and Hassibi, with our numbers). Worked here: with w d = 50 binding and h = w,
    # 2 h^2 + 100 = 200 gives h = w = sqrt(50), d = sqrt(50), and the volume is 50^1.5 = 353.55.
    h, w, d = x, y, z
    problem = Problem({h: BOX, w: BOX, d: BOX}, 1 / (h * w * d))
    problem.at_most("wall", 2 * h * w + 2 * h * d, 200)
    problem.at_most("floor", w * d, 50)
    problem.at_most("aspect low", sympy.Rational(1, 2) * w, h)
    problem.at_most("aspect high", h, 2 * w)
    result = solve(problem)
    assert 1 / result.objective == pytest.approx(50 ** 1.5, rel=1e-5)


def test_a_signomial_constraint_by_condensation():
    # minimise x with 3 <= x + y and y <= 1: x = 2
    problem = Problem({x: BOX, y: BOX}, x)
    problem.at_most("sum", 3, x + y)
    problem.at_most("y", y, 1)
    result = solve(problem)
    assert result.objective == pytest.approx(2.0, rel=1e-6)
    assert result.signomial


def test_an_equality_of_posynomials():
    # minimise x + y on x + 2 y = 4 with x y >= 1: y = 1 + 1/sqrt(2), x = 4 - 2 y
    problem = Problem({x: BOX, y: BOX}, x + y)
    problem.equal("line", x + 2 * y, 4)
    problem.at_most("product", 1, x * y)
    result = solve(problem)
    best_y = 1 + 1 / math.sqrt(2)
    assert result.values[y] == pytest.approx(best_y, rel=1e-5)
    assert result.objective == pytest.approx(4 - best_y, rel=1e-6)


def test_a_held_variable_stays_where_it_is_held():
    problem = Problem({x: BOX, y: BOX}, x + y)
    problem.at_most("product", 1, x * y)
    result = problem.compiled().solve(fixed={x: 4.0})
    assert result.values[x] == pytest.approx(4.0)
    assert result.values[y] == pytest.approx(0.25, rel=1e-6)


# LIMITS

@pytest.mark.parametrize("least, feasible", [(0.999, True), (1.001, False)])
def test_a_bound_just_past_its_limit_is_infeasible_and_named(least, feasible):
    problem = Problem({x: BOX, y: BOX}, x + y)
    problem.at_most("x at most 1", x, 1)
    problem.at_most(f"x at least {least}", least, x)
    problem.at_most("y at least 1", 1, y)
    if feasible:
        assert solve(problem).values[x] == pytest.approx(least, rel=1e-4)
    else:
        with pytest.raises(Infeasible) as caught:
            solve(problem)
        assert caught.value.binding
        assert set(caught.value.binding) <= {"x at most 1", f"x at least {least}"}
        assert caught.value.slack == pytest.approx(1.001, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_constraints_in_conflict_are_named(order):
    # x <= 1 against x >= 2 misses by a factor of 2, and y <= 1 against y >= 1.5 can be met: the names
    # are those of the first pair, whichever order the constraints come in
    rows = [("x at most 1", x, 1), ("x at least 2", 2, x), ("y at most 2", y, 2), ("y at least 1.5", 1.5, y)]
    problem = Problem({x: BOX, y: BOX}, x + y)
    for name, left, right in rows[::order]:
        problem.at_most(name, left, right)
    with pytest.raises(Infeasible) as caught:
        solve(problem)
    assert caught.value.binding
    assert set(caught.value.binding) <= {"x at most 1", "x at least 2"}
    assert caught.value.slack == pytest.approx(2.0, rel=1e-4)


# FORMS

def test_condensed_monomial_touches_and_stays_under():
    form = posynomial(x + 2 * y, [x, y])
    point = np.log([1.5, 0.5])
    monomial = form.condense(point)
    assert monomial.log_value(point)[0] == pytest.approx(form.log_value(point)[0])
    for trial in ([0.1, 3.0], [4.0, 0.2], [2.0, 2.0]):
        y_log = np.log(trial)
        assert monomial.log_value(y_log)[0] <= form.log_value(y_log)[0] + 1e-12


def test_a_negative_term_is_not_a_posynomial():
    with pytest.raises(GpError, match="not a posynomial"):
        posynomial(x - y, [x, y])


def test_an_unknown_symbol_is_refused():
    with pytest.raises(GpError, match="not a variable"):
        posynomial(x + z, [x, y])


def test_a_symbolic_power_is_refused():
    with pytest.raises(GpError, match="not a number"):
        posynomial(x ** y, [x, y])


def test_a_range_that_is_not_positive_is_refused():
    with pytest.raises(GpError, match="range"):
        Problem({x: (0.0, 1.0)}, x).compiled()


def test_a_constraint_that_is_not_a_posynomial_is_named():
    problem = Problem({x: BOX, y: BOX}, x)
    problem.at_most("broken", x - y, 1)
    with pytest.raises(GpError, match="constraint broken"):
        problem.compiled()


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_miss_is_named_first(order):
    # the x pair misses by a factor of 2 and the y pair by 1.5, in either order of the constraints
    rows = [("x at most 1", x, 1), ("x at least 2", 2, x), ("y at most 1", y, 1), ("y at least 1.5", 1.5, y)]
    problem = Problem({x: BOX, y: BOX}, x + y)
    for name, left, right in rows[::order]:
        problem.at_most(name, left, right)
    with pytest.raises(Infeasible) as caught:
        solve(problem)
    names = caught.value.binding
    assert names[0] in ("x at most 1", "x at least 2")
    assert any(name.startswith("y") for name in names)
    assert caught.value.slack == pytest.approx(3.0, rel=1e-4)

import math
import numbers

__all__ = ["StartupError", "susceptance", "factor", "net_conductance", "loop_gain"]


class StartupError(ValueError):
    pass


def _positive(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise StartupError(f"{name} = {value!r} {unit} is not a positive finite number")
    return float(value)


def susceptance(c_if, omega):
    """b of one IF node to the differential midpoint (S), with C_IF across ifa and ifb."""
    return 2 * _positive("omega", omega, "rad/s") * _positive("c_if", c_if, "F")


def factor(g_m2, g_m4, c_if, omega):
    """F = (b^2 - g_m2 g_m4) / (g_m4^2 + b^2), the share of g_m4 left as negative conductance.

    M2 is driven from the tank node that M4 drains, so it pulls M4's source the wrong way. C_IF
    holds the source still and F rises towards 1 as b grows. Below b^2 = g_m2 g_m4 F is negative
    and the pair damps the tank.
    """
    g_m2 = _positive("g_m2", g_m2, "S")
    g_m4 = _positive("g_m4", g_m4, "S")
    b = susceptance(c_if, omega)
    return (b * b - g_m2 * g_m4) / (g_m4 * g_m4 + b * b)


def net_conductance(g_m2, g_m4, c_if, omega):
    """Re(y) of the active part at one tank node to the differential midpoint (S).

    y = g_m4 (g_m2 - jb) / (g_m4 + jb) is the current into M4's drain per volt on that node. It
    is negative when the pair can start an oscillation. g_ds, the gate capacitance of M4 and M5,
    R_L and the division of c_lo against the gate of M2 are left out.
    """
    return -_positive("g_m4", g_m4, "S") * factor(g_m2, g_m4, c_if, omega)


def loop_gain(g_m2, g_m4, c_if, omega, g_tank):
    """g_m4 F / g_tank, where g_tank is the tank's loss conductance per node to the midpoint.

    g_tank per node is twice the conductance across tkp and tkn. The oscillation starts above 1.
    """
    return -net_conductance(g_m2, g_m4, c_if, omega) / _positive("g_tank", g_tank, "S")

import numbers

from mamlog.fit import devices, table
from mamlog.fit.monomial import FitError

MOS = (devices.LV_NMOS.name, devices.HV_NMOS.name)
SCALED = ("gm", "g_ds", "c_gs", "c_gd", "c_db")  # times the instance count
DIVIDED = ("r_g",)  # over the instance count
HELD = ("v_gs",)  # the bias of every instance alike


def per_instance(fingers, instances):
    """Fingers of each instance of a device of fingers in all, drawn as instances equal instances."""
    for name, value in (("fingers", fingers), ("instances", instances)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise FitError(f"{name} = {value!r} is not a whole number")
    if instances < 1:
        raise FitError(f"{instances} instances: a device has one instance at least")
    if fingers < instances or fingers % instances:
        raise FitError(f"{fingers} fingers are not a whole multiple of {instances} instances")
    return int(fingers // instances)


def varactor(entries, corner, vtune, vgs, length, fingers, instances):
    """C and R of a varactor drawn as instances equal RF instances of fingers / instances fingers each.

    The instances are in parallel, so C is that of one instance times the count and R is that of one
    instance over it.
    """
    each = per_instance(fingers, instances)
    found = {quantity: table.varactor(entries, quantity, corner, vtune, each, length, vgs) for quantity in ("c", "r")}
    return {"c": found["c"] * instances, "r": found["r"] / instances}


def transistor(entries, device, corner, fingers, instances, density, vds):
    """gm, g_ds, C_gs, C_gd, r_g and V_GS of a MOS drawn as instances equal RF instances, at density A/um."""
    if device not in MOS:
        raise FitError(f"{device} is not one of the MOS devices {', '.join(MOS)}")
    each = per_instance(fingers, instances)
    sweep = table.sweep_name(device, corner)
    found = {}
    for quantity in (*SCALED, *DIVIDED, *HELD):
        monomial = table.lookup(entries, table.entry_name(device, quantity, corner, sweep))
        value = monomial(fingers=each, density=density, vds=vds)
        if quantity in SCALED:
            value *= instances
        elif quantity in DIVIDED:
            value /= instances
        found[quantity] = value
    return found

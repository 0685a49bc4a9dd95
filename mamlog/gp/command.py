import math
import os
import sys
import time
from pathlib import Path

from mamlog import design as design_module
from mamlog import files
from mamlog.fit import table
from mamlog.fit.monomial import FitError
from mamlog.gp import model as lmv
from mamlog.gp import crosscheck, report, size
from mamlog.gp.solver import GpError, Infeasible


REPORT_HEADER = "# Predictions of the GP, written by mamlog size (make size); the ngspice column is for the benches."


class SizeFailure(RuntimeError):
    pass


def main(arguments):
    # one thread: the machine's other cores run ngspice
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")
    from mamlog import commutation

    try:
        fits = table.load(arguments.fits)
        factor = commutation.load(arguments.commutation)
        base = design_module.load(arguments.base)
        model = lmv.Model(fits, factor.monomial, base, lmv.corners(arguments.limits), lmv.limits(arguments.limits))
    except (FitError, design_module.DesignError, lmv.ModelError, commutation.CommutationError) as error:
        raise SizeFailure(str(error)) from None
    if arguments.trace:
        began = time.monotonic()
        size.TRACE = lambda line: print(f"{time.monotonic() - began:7.1f} s  {line}", file=sys.stderr, flush=True)

    try:
        sized = size.size(model, size.start_point(model))
    except Infeasible as error:
        lines = [f"the GP is infeasible: the constraints miss by a factor of {error.slack:.4g} at best.",
                 "These bind at the point of least violation:", *(f"  {name}" for name in error.binding),
                 "Nothing was written."]
        raise SizeFailure("\n".join(lines)) from None
    except GpError as error:
        raise SizeFailure(f"the GP failed: {error}. Nothing was written.") from None

    text = report.markdown(model, sized.values)
    summary = summarise(sized)
    if arguments.cross_check:
        checks = [crosscheck.run(model, sized.values, sized.objective, sized.evaluations, arguments.cross_check,
                                 span=span) for span in (None, crosscheck.SPAN)]
        summary += "\n" + "\n\n".join(crosscheck.summary(check) for check in checks) + "\n"
        if any(check.beats_gp for check in checks):
            raise SizeFailure(summary + "\noptuna found a better feasible point than the GP. Nothing was written.")
    contents = {Path(arguments.out): design_module.dumps(sized.design, size.HEADER).encode("utf-8")}
    if arguments.report:
        contents[Path(arguments.report)] = (REPORT_HEADER + "\n\n" + summary + "\n" + text).encode("utf-8")
    files.write(contents)
    print(summary)
    print(text)
    return 0


def summarise(sized):
    settled = "" if sized.settled else (f" The varactor's pieces were still moving after {size.PIECE_ROUNDS} "
                                        "rounds, and the best round stands.")
    lines = [
        f"DSB noise factor (GP form) at the optimum: {sized.objective:.5g} ({10 * math.log10(sized.objective):.3f} dB), "
        f"{sized.relaxed_objective:.5g} before the counts were rounded; {sized.evaluations} solver evaluations, "
        f"{sized.seconds:.1f} s of CPU.{settled}",
        "",
        "Active constraints:",
        *(f"- {name}" for name in sized.active),
        "",
    ]
    return "\n".join(lines)

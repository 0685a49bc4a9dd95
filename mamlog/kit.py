import contextlib
import io
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; mamlog targets {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({root})")
    return path


@contextlib.contextmanager
def private_temp():
    """A temporary folder of this process's own as tempfile's default and TMPDIR, removed after."""
    folder = tempfile.mkdtemp(prefix="mamlog-kit-")
    saved_default, saved_variable = tempfile.tempdir, os.environ.get("TMPDIR")
    tempfile.tempdir = os.environ["TMPDIR"] = folder
    try:
        yield folder
    finally:
        tempfile.tempdir = saved_default
        if saved_variable is None:
            os.environ.pop("TMPDIR", None)
        else:
            os.environ["TMPDIR"] = saved_variable
        shutil.rmtree(folder, ignore_errors=True)


def pcell_library(kit=KIT):
    """The kit's SG13_dev PCell library, imported in plain Python."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit's loader writes each preprocessed module as <module>_pre.py under a fixed name in
    # the temp folder and deletes it again, so two runs sharing /tmp remove each other's files.
    # It also prints a module's traceback to stdout and calls sys.exit(1), so its output is held
    # back and a failure ends as one KitError.
    printed = io.StringIO()
    try:
        with private_temp(), contextlib.redirect_stdout(printed):
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except (Exception, SystemExit) as error:
        raise KitError(f"the PCell library of {kit} failed to load: {loader_error(error, printed.getvalue())}") from error
    sys.stderr.write(printed.getvalue())

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError(f"the PCell library SG13_dev of {kit} did not register")
    return library


def loader_error(error, printed):
    if isinstance(error, SystemExit):
        lines = [line.strip() for line in printed.splitlines() if line.strip()]
        return lines[-1] if lines else f"the loader exited with status {error.code}"
    return f"{type(error).__name__}: {' '.join(str(error).split())}"

import os
import secrets
import shutil
import stat
from pathlib import Path


class WriteError(RuntimeError):
    pass


def write(contents):
    """Write every file of ``contents`` (path to bytes), or leave the disk as it was.

    Each file goes to a hidden temporary name in its own folder and is renamed into place only
    after every file has been staged. On any failure the renamed files are put back, the
    temporary files are removed, and so is every folder this call made.
    """
    targets = {Path(path): data for path, data in contents.items()}

    # CHECKS
    missing = []
    for folder in dict.fromkeys(path.parent for path in targets):
        for absent in absent_folders(folder):
            if absent not in missing:
                missing.append(absent)
    for path in targets:
        if path.is_dir():
            raise WriteError(f"cannot write {path}: it is a folder")
        if path.exists() and not path.is_file():
            raise WriteError(f"cannot write {path}: it is not a regular file")

    # STAGE AND RENAME
    created, staged, kept, replaced = [], {}, {}, []
    current = None
    try:
        for folder in missing:
            current = folder
            try:
                folder.mkdir()
            except FileExistsError:
                # another build made it meanwhile, so it is not this run's to remove
                if not folder.is_dir():
                    raise
                continue
            created.append(folder)
        for path, data in targets.items():
            current = path
            staged[path] = stage(path, data)
        for path, temporary in staged.items():
            current = path
            if path.exists():
                kept[path] = keep(path)
            os.replace(temporary, path)
            replaced.append(path)
    except OSError as error:
        undo(created, staged, kept, replaced)
        raise WriteError(f"cannot write {current}: {error.strerror or error}") from error
    except BaseException:
        undo(created, staged, kept, replaced)
        raise

    for backup in kept.values():
        backup.unlink(missing_ok=True)
    return list(targets)


def absent_folders(folder):
    """Folders to make for ``folder``, outermost first, after checking the nearest that exists."""
    absent = []
    existing = Path(folder)
    while not existing.exists():
        absent.append(existing)
        if existing.parent == existing:
            break
        existing = existing.parent
    if not existing.is_dir():
        raise WriteError(f"cannot write into {folder}: {existing} is not a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise WriteError(f"cannot write into {folder}: {existing} is not writable")
    return absent[::-1]


def hidden(path, suffix):
    return path.with_name(f".{path.name}.{secrets.token_hex(4)}{suffix}")


def stage(path, data):
    temporary = hidden(path, ".tmp")
    descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(descriptor, "wb") as handle:
            handle.write(data)
            handle.flush()
            os.fsync(handle.fileno())
        if path.exists():
            os.chmod(temporary, stat.S_IMODE(path.stat().st_mode))
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return temporary


def keep(path):
    """A second name for the file about to be replaced, so a failed run can put it back."""
    backup = hidden(path, ".old")
    try:
        os.link(path, backup)
    except OSError:
        shutil.copy2(path, backup)  # a filesystem without hard links
    return backup


def undo(created, staged, kept, replaced):
    # Best effort: the first error is the one reported.
    for path in reversed(replaced):
        try:
            if path in kept:
                os.replace(kept.pop(path), path)
            else:
                path.unlink()
        except OSError:
            pass
    for leftover in [*staged.values(), *kept.values()]:
        try:
            leftover.unlink(missing_ok=True)
        except OSError:
            pass
    for folder in reversed(created):
        try:
            folder.rmdir()
        except OSError:
            pass

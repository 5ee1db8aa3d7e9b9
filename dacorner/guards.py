# ----------------------------------------------------------------------------
# dacorner/guards.py
# Folder locks, whole writes and child processes
# ----------------------------------------------------------------------------

import ctypes
import fcntl
import os
import signal
import tempfile
from contextlib import ExitStack, contextmanager
from pathlib import Path

from dacorner import DacornerError

LOCK_NAME        = ".dacorner.lock"
PR_SET_PDEATHSIG = 1


def writable(folder, role):
    """The folder, made if missing, once a file has been written in it and removed."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(prefix=".dacorner.", dir=folder)
        os.close(handle)
        os.unlink(name)
    except OSError as error:
        raise DacornerError(f"{role} folder {folder} is not writable ({error.strerror})") from None
    return folder


def write_whole(path, content):
    """Text or bytes written under a temporary name and renamed, so no reader and no stopped build sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.part")
    if isinstance(content, bytes):
        partial.write_bytes(content)
    else:
        partial.write_text(content)
    os.replace(partial, path)
    return path


@contextmanager
def locked(folders):
    """Each (folder, role) held by this process until the block ends; a folder in use is refused.

    The lock is an flock on a file in the folder, so the kernel releases it
    however the process ends, and the file itself stays.
    """
    with ExitStack() as stack:
        seen = set()
        for folder, role in folders:
            path = writable(folder, role).resolve() / LOCK_NAME
            if path in seen:
                continue
            seen.add(path)
            stream = stack.enter_context(open(path, "a+"))
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.seek(0)
                holder = stream.read().strip() or "unknown"
                raise DacornerError(f"{role} folder {folder} is in use by another build (process {holder}); "
                                    f"wait for it to end or name another folder") from None
            stream.seek(0)
            stream.truncate()
            stream.write(f"{os.getpid()}\n")
            stream.flush()
        yield


def end_with_parent(parent=None):
    """Have the kernel kill this process when its parent ends, by any means.

    A pool worker is forked by the main thread, which lives as long as the
    command, so the signal comes only when the command itself has ended.
    """
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

    # The parent may have ended before the request was made.
    if parent is not None and os.getppid() != parent:
        os._exit(1)

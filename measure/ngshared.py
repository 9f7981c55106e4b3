"""Runs an ngspice deck in the shared library, with the largest time step set per interval."""
import ctypes
import ctypes.util
import os
import re
import resource
import time

ERROR = re.compile(r"(?i)^\s*error\s*:")  # not a node such as error_count0
LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_GET_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                             ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def write_spiceinit(folder, *extra):
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(line + "\n" for line in extra))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def failed_lines(text):
    return [line for line in text.splitlines()
            if ERROR.match(line) or re.search(r"(?i)fatal|singular matrix|timestep too small", line)]


def step_limit(windows, now, step):
    """The step allowed at time now: the smallest limit of every window [start, stop) that the step reaches into."""
    allowed = step
    for start, stop, limit in windows:
        if now < stop and now + step > start:
            allowed = min(allowed, limit)
    return allowed


class Shared:
    """One deck in libngspice. Call run() once; the library keeps global state, so use one process a deck."""

    def __init__(self, windows=(), library=LIBRARY):
        self.windows = sorted(windows)
        self.lines = []
        self.exited = None
        self._library = ctypes.CDLL(library)
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit),
                           _GET_SYNC(self._on_sync))
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._ident = ctypes.c_int(0)
        self._library.ngSpice_Init_Sync(None, None, self._callbacks[3], ctypes.byref(self._ident), None)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _on_sync(self, now, delta, old_delta, redo, ident, location, user):
        if self.windows:
            delta[0] = step_limit(self.windows, now, delta[0])
        return 0

    def run(self, deck_path):
        start = time.process_time()
        if self._library.ngSpice_Command(f"source {deck_path}".encode()) != 0:
            raise SimulationError(f"ngspice could not read {deck_path}")
        self.cpu_seconds = time.process_time() - start
        errors = [line for line in self.lines if ERROR.match(line) or "fatal" in line.lower()]
        if errors or self.exited not in (None, 0):
            raise SimulationError(f"ngspice failed on {deck_path}: " + "; ".join(errors[:5] or [f"exit {self.exited}"]))
        return "\n".join(self.lines)

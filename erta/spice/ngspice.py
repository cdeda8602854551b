"""ctypes binding to the ngspice shared library."""

from __future__ import annotations

import ctypes
import os
import re
from collections import deque

import numpy

LOG_LINES = 2000
ERROR_LOG_LINES = 40
SHOWN_LOG_LINES = 12

# Harmless stderr lines
# Every other stderr line is an error. The operating point of the larger
# cells (flip-flops, tri-state buffers) often needs gmin or source stepping,
# and ngspice reports each fallback on stderr. A failed fallback hands over
# to the next one, and when the last one fails ngspice prints "Error:" lines
# and "simulation(s) aborted", which stay errors.
HARMLESS_STDERR = (
    (re.compile(r"^Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping$"),
     "operating point fallback begins"),
    (re.compile(r"^Note: (Dynamic gmin|True gmin|spice3 gmin|Source) stepping completed$"),
     "operating point fallback converged"),
    (re.compile(r"^Warning: (Dynamic gmin|True gmin|spice3 gmin|source) stepping failed$"),
     "the next fallback runs"),
    (re.compile(r"^Note: Transient op (started|finished successfully)$"),
     "last operating point fallback, its failure prints an error"),
)

# Error lines on stdout
STDOUT_ERRORS = (
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"^meas\S* .* failed!$", re.IGNORECASE),
)

TIMESTEP_TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)

# A transient ended by a `stop when` condition reports it on stderr
CONDITION_MET = re.compile(r"^\d+ ?: condition met: stop +when ")
STOPPED = (
    CONDITION_MET,
    re.compile(r"^doAnalyses: pause requested$"),
    re.compile(r"^tran simulation interrupted$"),
)
# Sometimes ngspice reports the pause after a met condition as a convergence failure. The plot then
# still holds only accepted time points, the last of them inside the condition, so the line is harmless
# there and an error anywhere else.
PAUSED_AS_FAILURE = re.compile(r"^doAnalyses: Too many iterations without convergence$")

# remcirc without a circuit only warns
NO_CIRCUIT = (
    re.compile(r"^Warning: there is no circuit loaded\.$"),
    re.compile(r"^Command 'remcirc' is ignored\.$"),
)


class SpiceError(RuntimeError):
    def __init__(self, message, deck="", point="", log=()):
        super().__init__(message)
        self.message = message
        self.deck = deck
        self.point = point
        self.log = tuple(log)

    def __reduce__(self):
        return (type(self), (self.message, self.deck, self.point, self.log))

    def __str__(self):
        text = [self.message]
        text.append(f"  deck: {self.deck or '(none loaded)'}")
        text.append(f"  point: {self.point or '(not given)'}")
        if self.log:
            text.append("  last ngspice lines:")
            text.extend(f"    {line}" for line in self.log[-SHOWN_LOG_LINES:])
        else:
            text.append("  last ngspice lines: (none)")
        return "\n".join(text)


class TimestepTooSmall(SpiceError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

_initialised = False


def _is_harmless(line, extra=()):
    if not line.startswith("stderr "):
        return True
    text = line[len("stderr "):].strip()
    if not text:
        return True
    for pattern, _reason in HARMLESS_STDERR:
        if pattern.search(text):
            return True
    return any(pattern.search(text) for pattern in extra)


def stopped_errors(lines):
    """Error lines of output captured as "stdout ..." and "stderr ..." from a run that may hold transients
    ended by their stop condition: a convergence failure counts as the pause once a condition is met."""
    met, found = False, []
    for line in lines:
        text = line[len("stderr "):].strip() if line.startswith("stderr ") else ""
        met = met or bool(CONDITION_MET.search(text))
        if met and PAUSED_AS_FAILURE.search(text):
            continue
        if _is_error(line, STOPPED):
            found.append(line)
    return found


def _is_error(line, extra=()):
    if line.startswith("stderr "):
        return not _is_harmless(line, extra)

    # ngspice echoes the title line of every deck it loads, and a title may
    # hold any words.
    text = line[len("stdout "):] if line.startswith("stdout ") else line
    if text.startswith("Circuit: "):
        return False
    return any(pattern.search(text) for pattern in STDOUT_ERRORS)


class NgSpice:
    """One per process: libngspice cannot be initialised twice in a process."""

    def __init__(self, library: str | None = None):
        global _initialised
        if _initialised:
            raise SpiceError("libngspice is already initialised in this process")

        self.library = library or os.environ.get("ERTA_LIBNGSPICE") or "libngspice.so.0"
        self.deck = ""
        self.dead = False
        self.exit_status = None
        self._log = deque(maxlen=LOG_LINES)
        self._capture = None
        self._version = None
        self._stopping = False

        try:
            self._lib = ctypes.CDLL(self.library)
        except OSError as error:
            raise SpiceError(f"cannot load {self.library}: {error}") from error
        self._declare()

        # ctypes frees a callback as soon as its Python object goes, and
        # ngspice keeps calling it, so we hold all three for our lifetime.
        self._send_char = SEND_CHAR(self._on_char)
        self._send_stat = SEND_STAT(self._on_stat)
        self._controlled_exit = CONTROLLED_EXIT(self._on_exit)

        # .spiceinit runs inside ngSpice_Init, so its errors (a wrong PDK
        # variable, a missing OSDI file) are caught here.
        _initialised = True
        self._capture = []
        status = self._lib.ngSpice_Init(
            self._send_char, self._send_stat, self._controlled_exit, None, None, None, None
        )
        lines, self._capture = self._capture, None
        self._check("ngSpice_Init", status, lines)

    def _declare(self):
        lib = self._lib
        lib.ngSpice_Init.argtypes = [
            SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
            ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
        ]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_Circ.restype = ctypes.c_int
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

    # Callbacks

    def _on_char(self, text, _ident, _user):
        line = (text or b"").decode("utf-8", errors="replace").rstrip("\r\n")
        self._log.append(line)
        if self._capture is not None:
            self._capture.append(line)
        return 0

    def _on_stat(self, _text, _ident, _user):
        return 0

    def _on_exit(self, status, _immediate, _quit, _ident, _user):
        self.dead = True
        self.exit_status = status
        return 0

    # Calls

    def _alive(self):
        if self.dead:
            raise SpiceError(
                f"libngspice exited (status {self.exit_status}) and cannot be used again "
                "in this process",
                self.deck,
                log=self.log_tail(ERROR_LOG_LINES),
            )

    def _check(self, what, status, lines, harmless=()):
        errors = [line for line in lines if _is_error(line, harmless)]
        if self.dead:
            cause = f" after {errors[0]!r}" if errors else ""
            raise SpiceError(
                f"{what}: libngspice exited (status {self.exit_status}){cause}, and it "
                "cannot be used again in this process",
                self.deck,
                log=lines[-ERROR_LOG_LINES:],
            )

        stuck = [line for line in errors if TIMESTEP_TOO_SMALL.search(line)]
        if stuck:
            raise TimestepTooSmall(f"{what}: {stuck[0]}", self.deck, log=lines[-ERROR_LOG_LINES:])

        if errors:
            raise SpiceError(f"{what}: {errors[0]}", self.deck, log=lines[-ERROR_LOG_LINES:])

        if status != 0:
            raise SpiceError(
                f"{what}: ngspice returned {status}", self.deck, log=lines[-ERROR_LOG_LINES:]
            )

    def _run(self, text, harmless=()):
        self._alive()
        self._capture = []
        try:
            status = self._lib.ngSpice_Command(text.encode())
        finally:
            lines, self._capture = self._capture, None
        self._check(repr(text), status, lines, harmless)
        return lines

    def circuit(self, lines: list[str]) -> None:
        self._alive()
        deck = [part for line in lines for part in str(line).split("\n")]
        self.deck = next((line.strip() for line in deck if line.strip()), "(empty deck)")

        array = (ctypes.c_char_p * (len(deck) + 1))()
        array[:len(deck)] = [line.encode() for line in deck]
        array[len(deck)] = None

        self._capture = []
        try:
            status = self._lib.ngSpice_Circ(array)
        finally:
            printed, self._capture = self._capture, None
        self._check("loading the circuit", status, printed)

    def command(self, text: str) -> list[str]:
        words = text.split()
        if words[:2] == ["stop", "when"]:
            self._stopping = True
        elif words[:2] == ["delete", "all"]:
            self._stopping = False
        if not (self._stopping and words[:1] == ["tran"]):
            return self._run(text)
        lines = self._run(text, STOPPED + (PAUSED_AS_FAILURE,))
        self._check(repr(text), 0, stopped_errors(lines))
        return lines

    def vector(self, name: str) -> numpy.ndarray:
        self._alive()

        # A missing vector prints a warning, which is not an error here.
        self._capture = []
        try:
            info = self._lib.ngGet_Vec_Info(name.encode())
        finally:
            printed, self._capture = self._capture, None

        if not info:
            raise SpiceError(f"vector {name!r} is not in the current plot", self.deck,
                             log=printed or self.log_tail(SHOWN_LOG_LINES))
        vector = info.contents
        if vector.v_length <= 0:
            raise SpiceError(f"vector {name!r} is empty", self.deck,
                             log=self.log_tail(SHOWN_LOG_LINES))
        if not vector.v_realdata:
            raise SpiceError(f"vector {name!r} holds no real data", self.deck,
                             log=self.log_tail(SHOWN_LOG_LINES))
        return numpy.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def version(self) -> str:
        if self._version is None:
            for line in self._run("version -s"):
                match = re.search(r"\*\* (ngspice-\S+)", line)
                if match:
                    self._version = match.group(1)
                    break
            else:
                raise SpiceError("no version line from 'version -s'", self.deck,
                                 log=self.log_tail(SHOWN_LOG_LINES))
        return self._version

    def log_tail(self, count: int = 20) -> list[str]:
        if count <= 0:
            return []
        return list(self._log)[-count:]

    def clear(self) -> None:
        self._run("destroy all")

    def remove_circuit(self) -> None:
        self._run("remcirc", harmless=NO_CIRCUIT)
        self.deck = ""

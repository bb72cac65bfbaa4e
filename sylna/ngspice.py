"""In-process ngspice session through the shared library."""

import ctypes
import os
import re
import threading

import numpy as np

from . import MeasurementError

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"
LIBRARY_VARIABLE = "SYLNA_NGSPICE_LIB"

FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][\w.()\[\]#:-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b"
)
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)

# ngspice only warns about these, and the run goes on with a wrong circuit or
# a transient stand-in for a failed operating point
FATAL_WARNINGS = re.compile(
    r"not a valid .* line, ignored|Transient op started",
    re.IGNORECASE,
)
FAILED_MEASURE = re.compile(
    r"^\s*\.?meas(?:ure)?\s+\w+\s+([\w.]+)\b.*\bfailed\b|^\s*([\w.]+)\s*=\s*failed\b",
    re.IGNORECASE,
)


class NgspiceError(MeasurementError):
    """ngspice reported an error, a failed measure or its own exit."""


# library types
class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real_data", ctypes.POINTER(ctypes.c_double)),
        ("complex_data", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Shared:
    """State of the one library instance that a process can hold."""

    lock = threading.Lock()
    library = None
    path = None
    callbacks = None
    output = []
    exit_status = None
    background = False


def _on_char(text, _ident, _user):
    line = text.decode(errors="replace") if text else ""
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            line = line[len(prefix):]
            break
    _Shared.output.append(line)
    return 0


def _on_stat(_text, _ident, _user):
    return 0


def _on_exit(status, _immediate, quit_request, _ident, _user):
    _Shared.exit_status = (status, bool(quit_request))
    return 0


def _on_data(_values, _count, _ident, _user):
    return 0


def _on_init_data(_info, _ident, _user):
    return 0


def _on_background(not_running, _ident, _user):
    # ngspice passes true when its thread is not running
    _Shared.background = not not_running
    return 0


def _load(path):
    library = ctypes.CDLL(path, mode=ctypes.RTLD_GLOBAL)
    library.ngSpice_Init.argtypes = [
        _SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData, _BGThreadRunning,
        ctypes.c_void_p,
    ]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p

    callbacks = (
        _SendChar(_on_char), _SendStat(_on_stat), _ControlledExit(_on_exit),
        _SendData(_on_data), _SendInitData(_on_init_data), _BGThreadRunning(_on_background),
    )

    # The shared library ignores SPICE_USERINIT_DIR and reads .spiceinit from the
    # working folder (else the home folder), and ngSpice_nospiceinit crashes
    # before ngSpice_Init. So we start it inside SPICE_USERINIT_DIR, which gives
    # the ngspice program's choice of file.
    userinit = _userinit_folder()
    here = os.getcwd()
    try:
        if userinit is not None:
            os.chdir(userinit)
        library.ngSpice_Init(*callbacks, None)
    finally:
        os.chdir(here)
    return library, callbacks


def _userinit_folder():
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return None
    if not os.path.isdir(folder):
        raise NgspiceError(f"SPICE_USERINIT_DIR is not a folder: {folder}")
    if not os.path.isfile(os.path.join(folder, ".spiceinit")):
        return None
    return folder


class Session:
    """One ngspice instance per process, shared by every Session object.

    The .spiceinit in $SPICE_USERINIT_DIR is read once, when the library
    starts, so set the variable (or pass userinit_dir) before the first Session
    of the process is made. Relative paths in that file are taken from its
    own folder.
    """

    def __init__(self, library=None, userinit_dir=None):
        path = library or os.environ.get(LIBRARY_VARIABLE) or DEFAULT_LIBRARY
        with _Shared.lock:
            if _Shared.library is None:
                if not os.path.exists(path):
                    raise NgspiceError(f"ngspice library not found: {path}")
                if userinit_dir is not None:
                    if not os.path.isdir(userinit_dir):
                        raise NgspiceError(f"SPICE_USERINIT_DIR is not a folder: {userinit_dir}")
                    os.environ["SPICE_USERINIT_DIR"] = str(userinit_dir)
                _Shared.library, _Shared.callbacks = _load(path)
                _Shared.path = path
            elif os.path.realpath(path) != os.path.realpath(_Shared.path):
                raise NgspiceError(
                    f"this process already runs ngspice from {_Shared.path}, not {path}"
                )
            elif userinit_dir is not None and os.environ.get("SPICE_USERINIT_DIR") != str(userinit_dir):
                raise NgspiceError("SPICE_USERINIT_DIR can only be set before the library starts")
        self._library = _Shared.library
        self.output = []
        self._since_load = []

    # commands
    def _check_alive(self):
        if _Shared.exit_status is not None:
            status, quit_request = _Shared.exit_status
            reason = "quit" if quit_request else "an error"
            raise NgspiceError(f"ngspice has exited (status {status}, after {reason})")

    def _collect(self, start, what, may_fail=()):
        lines = _Shared.output[start:]
        del _Shared.output[start:]
        self.output.extend(lines)
        self._since_load.extend(lines)
        self._check_alive()
        if _Shared.background:
            raise NgspiceError(f"{what}: ngspice started a background thread")
        allowed = {name.lower() for name in may_fail}
        errors = [
            line for line in lines
            if (ERROR_LINE.match(line) and not FIGURE_LINE.match(line)) or FATAL_WARNINGS.search(line)
        ]
        failed = []
        for line in lines:
            match = FAILED_MEASURE.search(line)
            if match and (match.group(1) or match.group(2)).lower() not in allowed:
                failed.append(line)
        if errors or failed:
            raise NgspiceError(f"{what} failed:\n" + "\n".join(errors + failed))
        return lines

    def command(self, text, may_fail=()):
        """Run one command in the foreground and return the lines it printed.

        A failed measure raises NgspiceError unless its name is in may_fail.
        """
        if not isinstance(text, str) or not text.strip():
            raise NgspiceError("empty ngspice command")
        if text.split()[0].lower().startswith("bg_"):
            raise NgspiceError("analyses run in the foreground only")
        self._check_alive()
        start = len(_Shared.output)
        status = self._library.ngSpice_Command(text.encode())
        lines = self._collect(start, f"command '{text}'", may_fail)
        if status != 0:
            raise NgspiceError(f"command '{text}' returned {status}")
        return lines

    def load(self, lines):
        """Load a netlist given as a list of lines, title line first."""
        if isinstance(lines, (str, bytes)) or lines is None:
            raise NgspiceError("the netlist must be a list of lines")
        lines = list(lines)
        if not lines or not all(isinstance(line, str) for line in lines):
            raise NgspiceError("the netlist must be a non-empty list of strings")
        if any("\n" in line for line in lines):
            raise NgspiceError("netlist lines must not contain newlines")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        self._check_alive()

        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        self._since_load = []
        start = len(_Shared.output)
        status = self._library.ngSpice_Circ(array)
        printed = self._collect(start, "netlist")
        if status != 0:
            raise NgspiceError(f"netlist was refused (status {status})")
        if any("no circuit loaded" in line.lower() for line in printed):
            raise NgspiceError("netlist was refused:\n" + "\n".join(printed))
        return printed

    def run(self, may_fail=()):
        """Run the loaded circuit's analyses in the foreground."""
        return self.command("run", may_fail)

    # results
    def vector(self, name):
        """Return a vector of the current plot as a real or complex array copy."""
        if not isinstance(name, str) or not name.strip():
            raise NgspiceError("vector name is missing")
        self._check_alive()
        start = len(_Shared.output)
        info = self._library.ngGet_Vec_Info(name.encode())
        self.output.extend(_Shared.output[start:])
        del _Shared.output[start:]
        if not info:
            raise NgspiceError(f"no vector named '{name}'")
        info = info.contents
        if info.length <= 0:
            raise NgspiceError(f"vector '{name}' is empty")
        if info.real_data:
            values = np.ctypeslib.as_array(info.real_data, shape=(info.length,)).copy()
        elif info.complex_data:
            pairs = np.ctypeslib.as_array(
                ctypes.cast(info.complex_data, ctypes.POINTER(ctypes.c_double)),
                shape=(2 * info.length,),
            )
            values = pairs[0::2] + 1j * pairs[1::2]
        else:
            raise NgspiceError(f"vector '{name}' holds no data")
        if not np.all(np.isfinite(values)):
            raise NgspiceError(f"vector '{name}' contains NaN or infinite values")
        return values

    def figures(self, lines=None):
        """Parse `name = value` lines, by default those printed since the last load.

        Only the latest netlist counts because a failed meas keeps the value of
        an earlier run.
        """
        found = {}
        for line in self._since_load if lines is None else lines:
            match = FIGURE_LINE.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def figure(self, name, lines=None):
        """Return one printed figure, or raise when it wasn't printed."""
        found = self.figures(lines)
        key = name.lower()
        if key not in found:
            raise NgspiceError(f"figure '{name}' was not printed")
        return found[key]

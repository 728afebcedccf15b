# libngspice engine

import ctypes
import ctypes.util
import os
import re
import time

import numpy as np


class SpiceError(RuntimeError):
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
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    found = os.environ.get("UGRAFIT_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    for candidate in (found, "/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if candidate and (os.path.exists(candidate) or "/" not in candidate):
            return candidate
    raise SpiceError("libngspice was not found; set UGRAFIT_LIBNGSPICE to its path")


class Engine:
    """One libngspice instance. The library keeps global state, so each process holds at most one."""

    def __init__(self, log=None):
        try:
            self.lib = ctypes.CDLL(library_path())
        except OSError as error:
            raise SpiceError(f"libngspice could not be loaded: {error}") from error
        self.lines = []
        self.log = log
        self.exited = None
        self.runs = 0
        self.seconds = 0.0
        self._callbacks = (
            SEND_CHAR(self._send_char),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._exit),
            SEND_DATA(0),
            SEND_INIT_DATA(0),
            BG_RUNNING(0),
        )
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, SEND_DATA, SEND_INIT_DATA, BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(*self._callbacks, None)

        # ngspice starts two OpenMP threads for device loading whatever OMP_NUM_THREADS says, and
        # two spinning threads per worker stall every worker once the workers fill the cores
        self.command("set num_threads=1")
        self.osdi = None
        self.circuits = 0

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        if line.lstrip().startswith("Reference value"):
            return 0
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if status != 0 or self.exited is not None:
            raise SpiceError(f"ngspice failed on '{text[:80]}': " + " | ".join(output[-5:]))
        errors = [line for line in output if re.match(r"\s*(Error|error)\b", line)]
        if errors:
            raise SpiceError(f"ngspice error on '{text[:80]}': {errors[0]}")
        return output

    def load_osdi(self, path):
        if self.osdi == path:
            return
        if self.osdi is not None:
            raise SpiceError(f"this engine has loaded {self.osdi} and cannot load {path} too")
        if not os.path.exists(path):
            raise SpiceError(f"OSDI file {path} does not exist")
        self.command(f"osdi {path}")
        self.osdi = path

    def load(self, deck):
        """Load a circuit from the text of a deck, title line first."""
        self.command("destroy all")
        if self.circuits:
            self.command("remcirc")
            self.circuits = 0
        lines = deck.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        status = self.lib.ngSpice_Circ(array)
        output = self.lines[start:]
        bad = [line for line in output if re.search(r"\berror\b|unknown|could not find|not found", line, re.I)]
        if status != 0 or bad:
            raise SpiceError("ngspice could not load the deck: " + " | ".join((bad or output)[-5:]))
        self.circuits = 1

    def value(self, expression):
        """A scalar read back with print."""
        output = self.command(f"print {expression}")
        for line in output:
            match = re.match(r"\s*\S+\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
        raise SpiceError(f"print {expression} gave no value: {output}")

    def values(self, expression):
        """A vector parameter read back with print, such as a PWL list."""
        output = self.command(f"print {expression}")
        numbers = []
        for line in output:
            match = re.match(r"\s*\S+\s*=\s*\(?\s*(.*?)\)?\s*$", line)
            if match and not numbers and "=" in line:
                numbers += [float(token) for token in match.group(1).replace(",", " ").split()]
            elif numbers and re.match(r"^[\s0-9eE+\-.,]+\)?\s*$", line):
                # A long list wraps over several lines, the last closed by its parenthesis
                numbers += [float(token) for token in line.replace(",", " ").replace(")", " ").split()]
        if not numbers:
            raise SpiceError(f"print {expression} gave no values: {output}")
        return numbers

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        length = info.contents.v_length
        if length <= 0 or not info.contents.v_realdata:
            raise SpiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def tran(self, step, stop, maximum):
        self.command("destroy all")
        started = time.process_time()
        self.runs += 1
        try:
            output = self.command(f"tran {step:.6g} {stop:.6g} 0 {maximum:.6g}")
        finally:
            self.seconds += time.process_time() - started
        if any(re.search(r"timestep too small|simulation\(s\) aborted|doAnalyses", line) for line in output):
            raise SpiceError("transient aborted: " + " | ".join(output[-3:]))
        return output

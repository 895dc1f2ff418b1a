"""ngspice as a shared library, for searches that alter a circuit between transients and read its vectors."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import ngspice

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")
LINE_PREFIX = re.compile(r"^(stdout|stderr) ?")


class vector_info(ctypes.Structure):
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
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)


def load_library():
    for name in LIBRARY_NAMES:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    found = ctypes.util.find_library("ngspice")
    if found:
        return ctypes.CDLL(found)
    raise ngspice.SimulationError("the ngspice shared library (libngspice.so) is not installed")


class Session:
    """One ngspice instance in this process, working in its own folder; the library keeps global state, so a
    process holds one session at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(ngspice.SPICEINIT)
        os.environ["HOME"] = str(self.folder.resolve())
        os.environ["OMP_NUM_THREADS"] = "1"
        os.chdir(self.folder)
        self.lines = []
        self.exited = None
        self.checked = 0
        self.loaded = False
        self.log_folder, self.log_start = None, 0

        # the callbacks must outlive every call into the library
        self.send_char = SEND_CHAR(self.on_char)
        self.send_stat = SEND_STAT(lambda *_: 0)
        self.controlled_exit = CONTROLLED_EXIT(self.on_exit)
        self.library = load_library()
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(vector_info)
        status = self.library.ngSpice_Init(self.send_char, self.send_stat, self.controlled_exit, None, None, None,
                                           None)
        if status != 0:
            raise ngspice.SimulationError(f"ngspice's shared library would not start ({status})")
        for line in ngspice.SPICEINIT.splitlines():
            self.command(line)

    def on_char(self, text, _ident, _user):
        self.lines.append(LINE_PREFIX.sub("", text.decode(errors="replace")))
        return 0

    def on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        self.check(text)
        if status != 0:
            raise ngspice.SimulationError(f"ngspice refused '{text}' in {self.folder}")

    def check(self, text):
        new, self.checked = self.lines[self.checked:], len(self.lines)
        if self.exited is not None:
            raise ngspice.SimulationError(f"ngspice exited with {self.exited} after '{text}' in {self.folder}")
        for line in new:
            failed = ngspice.MEAS_FAILED.match(line)
            if failed:
                raise ngspice.SimulationError(f"measurement {failed.group('name')} never triggered in {self.folder}")
            if ngspice.ERROR_LINES.search(line) and line.strip() not in ngspice.KNOWN_LINES:
                raise ngspice.SimulationError(f"ngspice reported '{line.strip()}' after '{text}' in {self.folder}")

    def load(self, deck, folder=None):
        """Source a deck written into folder (the session's own by default), after removing the circuit before."""
        folder = Path(folder or self.folder)
        folder.mkdir(parents=True, exist_ok=True)
        ngspice.check_included(deck, folder)
        if self.loaded:
            self.command("remcirc")
        self.write_log()
        self.log_folder, self.log_start = folder, len(self.lines)
        (folder / "deck.sp").write_text(deck)
        self.command(f"source {(folder / 'deck.sp').resolve()}")
        self.loaded = True

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise ngspice.SimulationError(f"ngspice holds no vector {name} in {self.folder}")
        info = pointer.contents
        if not info.v_realdata:
            raise ngspice.SimulationError(f"vector {name} is not real in {self.folder}")
        return [info.v_realdata[index] for index in range(info.v_length)]

    def transient(self, step, stop, names):
        """One transient; time and the named vectors, after checking that it reached stop."""
        self.command(f"tran {step:g} {stop:g}")
        time = self.vector("time")
        if not time or time[-1] < stop * (1 - 1e-9):
            reached = time[-1] if time else 0
            raise ngspice.SimulationError(f"the transient stopped at {reached:.4g} s, short of {stop:.4g} s, "
                                          f"in {self.folder}")
        vectors = {name: self.vector(name) for name in names}
        for name, values in vectors.items():
            if len(values) != len(time):
                raise ngspice.SimulationError(f"vector {name} holds {len(values)} points against {len(time)} of time")
        self.command("destroy all")
        return time, vectors

    def write_log(self):
        """The library's output since the last deck was loaded, into that deck's folder."""
        if self.log_folder is not None:
            text = "\n".join(self.lines[self.log_start:])
            (self.log_folder / "deck.log").write_text(text + "\n")

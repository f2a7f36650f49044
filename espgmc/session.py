"""One in-process ngspice session through the shared library.

The trimmed benches load the filter once and run every analysis of a corner
in it, so the 32-code search costs one model load instead of 32.
"""

import ctypes
import os
import re

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_InitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports most failures as text, not as a return code
_FATAL = re.compile(r"^(error|fatal)|could not find|singular matrix|timestep too small|"
                    r"no such vector|unknown subckt|unable to find|not found", re.IGNORECASE)
_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


class Session:
    """A loaded circuit; commands raise SpiceError on any ngspice error."""

    _library = None

    def __init__(self, library=None):
        if Session._library is None:
            name = library or os.environ.get("ESPGMC_LIBNGSPICE", "libngspice.so")
            Session._library = ctypes.CDLL(name)
        self.lib = Session._library
        self.lines = []
        self.exited = False
        self.netlist = None
        self.celsius = None
        self._callbacks = (
            _SendChar(self._on_char),
            _SendStat(lambda *args: 0),
            _Exit(self._on_exit),
            _SendData(lambda *args: 0),
            _InitData(lambda *args: 0),
            _BGRunning(lambda *args: 0),
        )
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _check(self, start, what):
        bad = [line for line in self.lines[start:] if _FATAL.search(line.strip())]
        if bad or self.exited:
            raise SpiceError(f"{what}: " + " | ".join(bad or ["ngspice exited"]))

    def load(self, netlist):
        start = len(self.lines)
        rows = [line for line in netlist.splitlines() if line.strip()]
        if not rows or rows[-1].strip().lower() != ".end":
            rows.append(".end")
        array = (ctypes.c_char_p * (len(rows) + 1))()
        array[:-1] = [row.encode() for row in rows]
        array[-1] = None
        if self.lib.ngSpice_Circ(array) != 0:
            raise SpiceError("circuit was not accepted")
        self._check(start, "loading the circuit")
        self.netlist = "\n".join(rows)
        self.celsius = None

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"command failed: {text}")
        self._check(start, text)
        return self.lines[start:]

    def analysis(self, text):
        """Run an analysis and return the temperature ngspice reports for it."""
        output = self.command(text)
        temps = [float(m.group(1)) for line in output for m in [_TEMP.search(line)] if m]
        if not temps:
            raise SpiceError(f"{text}: ngspice reported no analysis")
        return temps[-1]

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        vec = info.contents
        if vec.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if vec.compdata:
            raw = np.ctypeslib.as_array(ctypes.cast(vec.compdata, ctypes.POINTER(ctypes.c_double)),
                                        shape=(vec.length * 2,))
            data = raw[0::2] + 1j * raw[1::2]
        else:
            data = np.ctypeslib.as_array(vec.realdata, shape=(vec.length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"vector {name} holds NaN or infinity")
        return np.array(data)

    def latest_plot(self, kind):
        """Name of the newest plot whose title ends with (kind)."""
        for line in self.command("setplot"):
            fields = line.replace("Current ", "").split("\t")
            if len(fields) == 2 and fields[1].strip().endswith(f"({kind})"):
                return fields[0].strip()
        raise SpiceError(f"no plot of {kind}")

    def temperature(self, celsius):
        self.command(f"option temp={celsius:g}")
        self.celsius = celsius

    def node_voltages(self, point=0):
        """Every circuit node of the current plot at one point (the first by default), by name."""
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        names = self.lib.ngSpice_AllVecs(self.lib.ngSpice_CurPlot())
        voltages = {}
        index = 0
        while names[index]:
            name = names[index].decode()
            # branch currents and device-internal nodes take no nodeset
            if "#" not in name:
                voltages[name] = float(self.vector(name).real[point])
            index += 1
        if not voltages:
            raise SpiceError("the current plot holds no node voltage")
        return voltages

    def seed(self, point=0, netlist=None):
        """Reload the circuit (or `netlist`) with the present solution at `point` as nodesets.

        An operating point of the whole filter otherwise steps gmin from zero, about 7 to 10 s
        each; seeded, it takes a fraction of a second. Nodesets only start Newton's method, so
        every later operating point is still solved to convergence.
        """
        netlist = netlist or self.netlist
        if netlist is None:
            raise SpiceError("no circuit to seed")
        celsius = self.celsius
        seeds = [f".nodeset v({name})={value:.6g}" for name, value in self.node_voltages(point).items()]
        body = netlist.rsplit(".end", 1)[0]
        self.load(body + "\n".join(seeds) + "\n.end")
        if celsius is not None:
            self.temperature(celsius)

"""ngspice as a shared library, and the reading of what it answers."""

import ctypes
import ctypes.util
import math
import re


class NgspiceError(RuntimeError):
    """ngspice reported an error, or an answer was missing or unreadable."""


class FallbackError(NgspiceError):
    """The operating point was reached only through ngspice's transient op; the
    circuit holds that op's end state. others lists the problems besides the fallback."""

    def __init__(self, message, others=()):
        super().__init__(message)
        self.others = list(others)


# Lines with which a stop command pauses an analysis, such as "tran simulation interrupted"
_PAUSE = re.compile(r"^\s*(\d+\s*:\s*condition met: stop\b.*|doAnalyses: pause requested|\w+ simulation interrupted)\s*$",
                    re.IGNORECASE)

# Lowercase fragments of output lines that void a command
FATAL = (
    "error",
    "warning from checkvalid",
    "aborted",
    "iteration limit",
    "singular",
    "timestep too small",
    "cannot recover",
    "interrupted",
    "no such",
    "should be",
)

_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\S+)\s*$")
_NODE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def problems(lines):
    """Output lines that mean a command failed, in order."""
    found = []
    for line in lines:
        text = line.lower()
        if "transient op" in text or any(fragment in text for fragment in FATAL):
            found.append(line.strip())
        elif "failed" in text and "stepping failed" not in text:
            found.append(line.strip())
    return found


def paused(lines):
    """True when a stop command's condition paused the analysis."""
    return any("condition met: stop" in line.lower() for line in lines)


def fell_back(lines):
    """True when the answer came from ngspice's transient op, which may not be a DC solution."""
    return any("transient op finished successfully" in line.lower() for line in lines)


def parse_values(lines, names):
    """Read 'name = number' lines for each of names; all must be there once."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in lines:
        match = _VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = match.group(1).lower()
        if key in found:
            raise NgspiceError(f"{wanted[key]} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NgspiceError(f"{wanted[key]} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{wanted[key]} = {value} is not finite")
        found[key] = value

    missing = [wanted[key] for key in wanted if key not in found]
    if missing:
        raise NgspiceError(f"no value for {', '.join(missing)}")
    return {wanted[key]: value for key, value in found.items()}


def data_rows(lines):
    """Points of the one analysis whose output these lines are."""
    counts = [match.group(1) for match in map(_ROWS.match, lines) if match]
    if len(counts) != 1:
        raise NgspiceError(f"expected one data-row count, found {len(counts)}")
    try:
        return int(counts[0])
    except ValueError:
        raise NgspiceError(f"data-row count {counts[0]!r} is not an integer") from None


def node_voltages(text):
    """(node, volts) pairs from wrnodev's .ic lines."""
    pairs = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = _NODE.match(stripped)
        if not match:
            raise NgspiceError(f"unreadable node voltage line {stripped!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NgspiceError(f"node {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"node {match.group(1)} = {value} is not finite")
        pairs.append((match.group(1), value))
    if not pairs:
        raise NgspiceError("no node voltages")
    return pairs


def nodesets(text):
    """Turn wrnodev's .ic lines into .nodeset lines for the next load."""
    return [f".nodeset v({node})={value!r}" for node, value in node_voltages(text)]


def initial_conditions(text):
    """wrnodev's .ic lines, checked, as the initial state of the next transient."""
    return [f".ic v({node})={value!r}" for node, value in node_voltages(text)]


def subcircuit_names(text):
    """Subcircuits a netlist defines and those its x lines use, both lowercase."""
    defined, used = set(), set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise NgspiceError(f"unnamed subcircuit: {line.strip()!r}")
            defined.add(words[1].lower())
        elif first.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NgspiceError(f"instance without nodes or subcircuit: {line.strip()!r}")
            used.add(plain[-1].lower())
    return defined, used


def subcircuit_blocks(text):
    """Each subcircuit of a netlist as its lines, from .subckt to .ends, by lowercase name."""
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

_session = None


class Session:
    """One ngspice instance in this process. The circuit and its mismatch draw
    stay loaded between commands, so alter and option change only what they name."""

    def __init__(self, init=None, library=None):
        global _session
        if _session is not None:
            raise NgspiceError("ngspice is already loaded in this process")
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self._lib = ctypes.CDLL(path)
        except OSError as error:
            raise NgspiceError(f"cannot load {path}: {error}") from None
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int

        self.log = []
        self._exited = None
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _EXIT(self._on_exit))
        # The shared library ignores SPICE_USERINIT_DIR, so the start-up file is
        # run here line by line. ngSpice_nospiceinit crashes before ngSpice_Init.
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        _session = self
        if init is not None:
            self.run_file(init)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.log.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        self._exited = status
        return 0

    def command(self, text, pause=False):
        """Run one command and return its output lines; raise on any failure.

        With pause, an analysis that a stop command paused has not failed for that."""
        if self._exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self._exited})")
        start = len(self.log)
        status = self._lib.ngSpice_Command(text.encode())
        lines = self.log[start:]
        bad = list(dict.fromkeys(problems(lines)))
        if pause and paused(lines):
            bad = [line for line in bad if not _PAUSE.match(line)]
        if fell_back(lines):
            others = [line for line in bad if "transient op" not in line.lower()]
            raise FallbackError(f"{text}: " + "; ".join(bad), others)
        if status != 0 or self._exited is not None or bad:
            raise NgspiceError(f"{text}: " + ("; ".join(bad) or f"status {status}"))
        return lines

    def run_file(self, path):
        """Run a file of control commands, such as a .spiceinit."""
        try:
            text = open(path).read()
        except OSError as error:
            raise NgspiceError(f"cannot read {path}: {error}") from None
        for line in text.splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def load(self, deck):
        lines = self.command(f"source {deck}")
        if not any(line.startswith("Circuit:") for line in lines):
            raise NgspiceError(f"{deck}: no circuit loaded")

    def values(self, names):
        return parse_values(self.command("print " + " ".join(names)), names)

import math
import os
import re
import subprocess

from .measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


INTEGRATION = "method=gear reltol=1e-4"


class Corner:
    """What the sign-off tool hands a command bench."""

    def __init__(self, environ=os.environ, options=INTEGRATION):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"not run by the sign-off tool: {error} is not set") from error
        self.name = environ.get("SIGNOFF_CORNER", "tt")
        with open(self.netlist) as handle:
            self.extracted = any(line.startswith("* core, extracted by") for line in handle)
        self.root = os.getcwd()
        self.options = options

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".option {self.options}",
            "",
        ])

    def core_net(self, path):
        """A net inside the core, as the schematic names it (xring.s0_p) or the flat extraction does (xring_s0_p)."""
        return path.replace(".", "_") if self.extracted else path

    def path(self, name):
        return os.path.join(self.folder, name)


def run_deck(corner, name, text, timeout_s=None):
    """Runs one deck in the bench folder and returns its log; any ngspice error fails.

    No wall-clock limit by default, because a loaded machine slows a deck without changing its
    work: the sign-off tool's own limit on the bench bounds it.
    """
    deck = corner.path(f"{name}.sp")
    log = corner.path(f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    # a failed operating point that ngspice replaced by a transient one has dropped the .ic holds
    for pattern in ("Error", "error:", "aborted", "Timestep too small", "singular matrix", "Transient op started"):
        if pattern in output:
            raise BenchError(f"{name}: '{pattern}' in {log}")
    return output


def figures(output):
    """The name = number lines of a log."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def prbs(order, count, seed=1):
    """Maximal-length sequence of x^order + x^(order-1) + 1 (orders 6 and 7)."""
    if order not in (6, 7):
        raise ValueError("order 6 or 7")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return bits


def msk_phase(bits, bit_time, phase0_deg, t):
    """Carrier phase in radians at time t: 90 degrees a bit, linear within the bit."""
    index = min(int(t // bit_time), len(bits) - 1)
    done = sum(1 if bit else -1 for bit in bits[:index])
    fraction = (t - index * bit_time) / bit_time
    step = 1 if bits[index] else -1
    return math.radians(phase0_deg) + math.pi / 2 * (done + step * fraction)


def pwl(times, values):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, values))

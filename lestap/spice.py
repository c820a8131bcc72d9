"""Running ngspice from a bench folder and reading its results back."""

import contextlib
import fcntl
import os
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

FATAL = ("error:", "fatal", "simulation interrupted", "timestep too small",
         "could not find", "no such", "unknown subckt")


# signoff gives each bench one core, so a bench runs one ngspice at a time on its own slot. A
# bench allowed more (allow) runs a further one only while it holds one of the machine's
# LESTAP_EXTRA_SIMULATORS slots, a lock file that every bench of the run shares; .ci/run lowers
# signoff's -j by as many, so no core ever holds two simulators.
EXTRA = "LESTAP_EXTRA_SIMULATORS"
SIMULATORS = threading.BoundedSemaphore(1)
OWN = threading.Lock()
HELD = threading.local()


class SpiceError(RuntimeError):
    pass


class Usage:
    """CPU and wall seconds of each ngspice run of a bench, from the child's own rusage."""

    def __init__(self):
        self.runs = []
        self.lock = threading.Lock()

    def add(self, name, cpu, wall):
        with self.lock:
            self.runs.append((name, cpu, wall))

    def last(self, name):
        """CPU and wall seconds of the last run of that name."""
        found = [(cpu, wall) for run, cpu, wall in self.runs if run == name]
        if not found:
            raise SpiceError(f"no ngspice run named {name}")
        return found[-1]

    def cpu(self, name):
        return self.last(name)[0]

    def total(self):
        return sum(cpu for _, cpu, _ in self.runs)


USAGE = Usage()


def allow(count):
    """Let this bench run up to count ngspice at once, the first on its own slot and the others
    on the machine's extra slots while any is free."""
    global SIMULATORS
    SIMULATORS = threading.BoundedSemaphore(count)


def extra_slots():
    value = os.environ.get(EXTRA, "0").strip() or "0"
    if not value.isdigit():
        raise SpiceError(f"{EXTRA} must be a whole number, not {value!r}")
    return int(value)


@contextlib.contextmanager
def slot(poll=1.0):
    """The bench's own simulator slot, or else a free one of the machine's extra slots. A thread
    that holds one already keeps it."""
    if getattr(HELD, "slot", False):
        yield
        return
    release = take_slot(poll)
    HELD.slot = True
    try:
        yield
    finally:
        HELD.slot = False
        release()


def take_slot(poll):
    count = extra_slots()
    folder = Path(tempfile.gettempdir()) / "lestap-simulators"
    while True:
        if OWN.acquire(blocking=False):
            return OWN.release
        for index in range(count):
            folder.mkdir(exist_ok=True)
            handle = open(folder / f"extra{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue

            def release(handle=handle):
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return release
        time.sleep(poll)


def simulate(deck, cwd, log, timeout):
    """ngspice -b on deck on a free simulator slot; returns the exit code, CPU and wall seconds.
    The run is killed and fails once timeout seconds have passed."""
    with SIMULATORS, slot():
        return simulate_in_slot(deck, cwd, log, timeout)


def simulate_in_slot(deck, cwd, log, timeout):
    with open(log, "w") as out:
        start = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start
    if expired.is_set():
        raise SpiceError(f"ngspice on {deck} had not finished after {timeout:.0f} s")
    return process.returncode, usage.ru_utime + usage.ru_stime, wall


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set: run the bench through signoff")
    return value


class Folder:
    """A run folder with the corner's header and cell netlist."""

    def __init__(self, path, header, netlist):
        self.path = Path(path)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for needed in (self.header, self.netlist):
            if not needed.is_file():
                raise SpiceError(f"missing {needed}")
        self.path.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.path / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))

    @classmethod
    def from_environment(cls):
        return cls(setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))

    def run(self, name, body, timeout=3600):
        """Write NAME.sp with the header, run ngspice in batch mode, return the log."""
        deck = self.path / f"{name}.sp"
        deck.write_text(f"* {name}\n.include {self.header}\n{body}\n.end\n")
        log = self.path / f"{name}.log"
        with SIMULATORS, slot():
            self.simulate(name, deck, log, timeout)
        return log.read_text(errors="replace")

    def simulate(self, name, deck, log, timeout):
        code, cpu, wall = simulate_in_slot(deck.name, self.path, log, timeout)
        USAGE.add(name, cpu, wall)
        print(f"ngspice {name}: {cpu:.1f} CPU-s, {wall:.1f} s wall", flush=True)
        text = log.read_text(errors="replace")
        lowered = text.lower()
        problem = next((word for word in FATAL if word in lowered), None)
        if code != 0 or problem:
            tail = "\n".join(text.splitlines()[-15:])
            raise SpiceError(f"ngspice failed on {deck} ({problem or code}):\n{tail}")
        return cpu, wall

    def table(self, name):
        """Columns written by 'wrdata' with wr_singlescale and wr_vecnames."""
        path = self.path / name
        if not path.is_file():
            raise SpiceError(f"ngspice wrote no {path}")
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != len(names):
            raise SpiceError(f"{path} holds no usable waveform")
        return {key: data[:, column] for column, key in enumerate(names)}


def read_raw(path):
    """Plots of an ngspice rawfile of real vectors, binary or ASCII, as written by 'write', one
    after another with appendwrite; returns a list of {name: array}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        markers = [(data.find(marker, position), marker) for marker in (b"Binary:\n", b"Values:\n")]
        found = [(place, marker) for place, marker in markers if place >= 0]
        if not found:
            raise SpiceError(f"{path}: a plot without its 'Binary:' or 'Values:' line at byte {position}")
        place, marker = min(found)
        header = data[position:place].decode("ascii", errors="replace").splitlines()
        fields = {line.partition(":")[0].strip(): line.partition(":")[2].strip() for line in header if ":" in line}
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: a plot header without its counts") from None
        if fields.get("Flags", "real") != "real":
            raise SpiceError(f"{path}: a plot of flags {fields.get('Flags')!r}, not real")
        names = [line.split()[1].lower() for line in header[header.index("Variables:") + 1:]
                 if len(line.split()) >= 3] if "Variables:" in header else []
        if len(names) != count:
            raise SpiceError(f"{path}: {count} variables announced, {len(names)} listed")
        start = place + len(marker)
        if marker == b"Binary:\n":
            end = start + 8 * count * points
            if end > len(data):
                raise SpiceError(f"{path}: a plot cut short, {len(data) - start} of {end - start} bytes")
            values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
        else:
            end = data.find(b"\nTitle:", start)
            end = len(data) if end < 0 else end + 1
            words = data[start:end].split()
            if len(words) != points * (count + 1):
                raise SpiceError(f"{path}: {len(words)} words where {points} points of {count} values belong")
            try:
                values = np.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
            except ValueError:
                raise SpiceError(f"{path}: an unparsed value") from None
        if points == 0:
            raise SpiceError(f"{path}: a plot without points")
        plots.append({name: values[:, column] for column, name in enumerate(names)})
        position = end
    if not plots:
        raise SpiceError(f"{path} holds no plot")
    return plots


def measured(log, name):
    """The value of one 'meas' result in a log; fails when it is absent or failed."""
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise SpiceError(f"measure {name} is missing from the log")

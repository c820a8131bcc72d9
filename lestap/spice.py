"""Running ngspice from a bench folder and reading its results back."""

import os
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

FATAL = ("error:", "fatal", "simulation interrupted", "timestep too small",
         "could not find", "no such", "unknown subckt")


class SpiceError(RuntimeError):
    pass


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
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.path, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        text = log.read_text(errors="replace")
        lowered = text.lower()
        problem = next((word for word in FATAL if word in lowered), None)
        if result.returncode != 0 or problem:
            tail = "\n".join(text.splitlines()[-15:])
            raise SpiceError(f"ngspice failed on {deck} ({problem or result.returncode}):\n{tail}")
        return text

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

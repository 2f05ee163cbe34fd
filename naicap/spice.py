"""ngspice runs of the whole channel for the command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from naicap import measure

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["spice/naicap_ca.spice", "spice/naicap.spice", "benches/naicap_tb.spice"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; run this through signoff")
    return value


def point_header(source, target, vdd=None, temp=None):
    """Copy a corner header, moving only its supply and temperature."""
    text = Path(source).read_text()
    if vdd is not None:
        text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SpiceError(f"{source}: expected one .param vdd line, found {count}")
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
        if count != 1:
            raise SpiceError(f"{source}: expected one .temp line, found {count}")
    Path(target).write_text(text)
    return Path(target)


def write_spiceinit(folder):
    """ngspice start-up file with the kit's compiled device models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    for name in OSDI:
        if not (osdi / name).exists():
            raise SpiceError(f"missing {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Staircase:
    """Sensor imbalance stepped through levels of 25 fF within one run.

    Four 12.5 fF capacitors on each electrode are switched in by the
    bench, four in all at any time, so that C1 - C2 takes each level while
    C1 + C2 stays the same.
    """

    UNIT_FF = 12.5
    UNITS = 4

    def __init__(self, levels, first, dwell):
        self.levels = list(levels)
        self.first = first
        self.dwell = dwell
        for level in self.levels:
            count = (level + 50.0) / 25.0
            if count != int(count) or not 0 <= count <= self.UNITS:
                raise SpiceError(f"staircase level {level} fF is not a multiple of 25 within 50")

    @property
    def stop(self):
        return self.first + self.dwell * (len(self.levels) - 1)

    def ends(self):
        """End time of each level's hold."""
        return [self.first + self.dwell * index for index in range(len(self.levels))]

    def elements(self):
        lines = [".model sensorswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)"]
        for side, node in (("p", "inp"), ("n", "inn")):
            for unit in range(1, self.UNITS + 1):
                closed = [self._count(level, side) >= unit for level in self.levels]
                name = f"{side}{unit}"
                lines += [
                    f"cs{name} car ss{name} {self.UNIT_FF}f",
                    f"s{name} ss{name} {node} ctl{name} 0 sensorswitch",
                    f"v{name} ctl{name} 0 {self._pwl(closed)}",
                ]
        return lines

    def _count(self, level, side):
        count = int((level + 50.0) / 25.0)
        return count if side == "p" else self.UNITS - count

    def _pwl(self, closed):
        points = [(0.0, float(closed[0]))]
        for index, state in enumerate(closed[1:]):
            edge = self.first + self.dwell * index
            points += [(edge, points[-1][1]), (edge + 0.1e-6, float(state))]
        return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


class Run:
    """One transient of the channel in the bench fixture.

    imbalance is a static C1 - C2 in fF, or a Staircase.
    """

    def __init__(self, codes, imbalance, tstop=300e-6, probes=("v(outp)", "v(outn)")):
        self.codes = codes
        self.imbalance = imbalance
        self.tstop = tstop
        self.probes = list(probes)

    def deck(self, header, netlist, output):
        pins = " ".join(f"{name}={level}" for name, level in sorted(self.codes.pins().items()))
        extra = []
        static = self.imbalance
        if isinstance(self.imbalance, Staircase):
            extra = self.imbalance.elements()
            static = 0.0
        saves = " ".join(self.probes)
        lines = [
            "naicap channel run",
            f".include {header}",
            f".include {netlist}",
            *[f".include {ROOT / level}" for level in LEVELS],
            ".option method=gear reltol=1e-3",
            "vdd vdd 0 {vdd}",
            f"x1 vdd outp outn car inp inn naicap_tb dc={static:.9g} {pins}",
            *extra,
            f".save {saves}",
            ".control",
            f"tran 200n {self.tstop:.9g}",
            f"wrdata {output} {saves}",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


class Simulator:
    """Runs decks in numbered folders under one work folder."""

    def __init__(self, folder, header, netlist, jobs=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.jobs = jobs or int(os.environ.get("NAICAP_JOBS", "1"))
        self.count = 0
        write_spiceinit(self.folder)

    def run(self, runs):
        names = []
        for run in runs:
            self.count += 1
            names.append(f"run{self.count:03d}")
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self._one, runs, names))

    def _one(self, run, name):
        deck = self.folder / f"{name}.sp"
        output = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"
        deck.write_text(run.deck(self.header, self.netlist, output.name))
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                  stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise SpiceError(f"{deck}: ngspice exit {done.returncode}")
        for line in text.splitlines():
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
                raise SpiceError(f"{deck}: {line.strip()}")
        return measure.read_wrdata(output, run.probes)


def differential(data):
    return data["v(outp)"] - data["v(outn)"]


class Channel:
    """The channel as the trim sees it: codes and imbalance in, volts out."""

    def __init__(self, simulator, tstop=300e-6, window=50e-6):
        self.simulator = simulator
        self.tstop = tstop
        self.window = window

    def measure(self, requests):
        runs = [Run(codes, imbalance, self.tstop) for codes, imbalance in requests]
        results = self.simulator.run(runs)
        start = self.tstop - self.window
        return [measure.window_mean(data["time"], differential(data), start, self.tstop)
                for data in results]

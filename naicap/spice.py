"""ngspice sessions of the whole channel for the command benches."""

import itertools
import os
import queue
import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from naicap import measure

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["spice/naicap_ca.spice", "spice/naicap.spice", "benches/naicap_tb.spice",
          "benches/drive_sources.spice"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

PERIOD = 10e-6
RESET_START = 10e-6
RESET_TIME = 4 * PERIOD
EDGE = 10e-9
WINDOW = PERIOD
TSTOP = 20e-3
TMAX = 2e-6
TIMEOUT = 1800

PROBES = ["v(outp)", "v(outn)", "v(x1.xdut.cap)", "v(x1.xdut.can)",
          "v(inp)", "v(inn)", "v(x1.vcm)", "v(vdd)"]
CODE_SOURCES = ["g4", "g3", "g2", "g1", "g0", "os", "o3", "o2", "o1", "o0"]

# state limits of a working channel: the datasheet's output common mode
# and the OTA's linear output range
OUTPUT_CM = (0.36, 0.48)
OTA_RANGE = (0.63, 0.87)
SUMMING_CM = 0.05


class SpiceError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


# lines of a batch run that fail it, and the warnings that do not
FAILURE_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|failed", re.IGNORECASE)
COSIM_FAILURE = re.compile(r"can not be reused|mismatched XSPICE|Unable to open input file")
STEPPING_WARNING = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)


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


def included(match):
    """An include from the root; a generated file naming $ROOT goes in whole."""
    path = ROOT / match.group(1)
    text = path.read_text() if path.suffix == ".spice" and path.exists() else ""
    if "$ROOT" in text:
        return text.replace("$ROOT", str(ROOT))
    return f".include {path}"


def wrapped_deck(deck, header, netlist):
    """A bench deck behind the point's header and cells, with root paths."""
    lines = Path(ROOT / deck).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", included, line, flags=re.IGNORECASE)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {Path(header).resolve()}",
                      f".include {Path(netlist).resolve()}", *body]) + "\n"


def run_spice(path, folder):
    """Run a deck in batch mode in its folder and return what ngspice printed."""
    log = Path(folder) / f"{Path(path).stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", Path(path).name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice gave no answer in {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}; see {log}")
    # A failed gmin or source step is a warning: ngspice goes on to its
    # next method, and a transient that then cannot start aborts anyway.
    for line in output.splitlines():
        if STEPPING_WARNING.search(line):
            continue
        if FAILURE_LINE.search(line) or COSIM_FAILURE.search(line):
            raise SpiceError(f"{path}: {line.strip()}; see {log}")
    return output


def pwl(points):
    return "[ " + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + " ]"


class Sensor:
    """Sensor imbalance switched within a run.

    C1 - C2 is dc plus, for each pair, +weight or -weight: a pair is two equal
    capacitors from the carrier, one to each input, of which exactly one is
    switched in, so C1 + C2 stays the same whatever the level. A capacitor
    that is out has its plate shorted to the carrier, so it carries no
    charge when it is switched in. The switches change in the middle of a
    carrier edge, where the carrier sits at the inputs' level, so a moving
    electrode adds no dc step.
    """

    def __init__(self, dc_ff, weights_ff):
        self.dc = float(dc_ff)
        self.weights = [float(weight) for weight in weights_ff]

    @property
    def switched_ff(self):
        return sum(self.weights)

    def signs(self, level):
        """Pair states (+1 on INP, -1 on INN) that give a level in fF."""
        for signs in itertools.product((1, -1), repeat=len(self.weights)):
            value = self.dc + sum(sign * weight for sign, weight in zip(signs, self.weights))
            if abs(value - level) < 1e-9:
                return signs
        raise SpiceError(f"sensor level {level:g} fF is not reachable from {self.dc:g} fF "
                         f"and pairs of {self.weights} fF")

    def elements(self):
        # the short opens at 0.5 V of control and the switch closes at 0.6 V,
        # so the two never conduct together
        lines = [".model sensorswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e14)",
                 ".model sensorshort sw(vt=-0.4 vh=0.1 ron=1 roff=1e14)"]
        for index, weight in enumerate(self.weights):
            for side, node in (("p", "inp"), ("n", "inn")):
                name = f"{side}{index}"
                lines += [
                    f"cs{name} car ss{name} {weight:.9g}f",
                    f"s{name} ss{name} {node} ctl{name} 0 sensorswitch",
                    f"s{name}s ss{name} car 0 ctl{name} sensorshort",
                    f"v{name} ctl{name} 0 pwl(0 0 1 0)",
                ]
        return lines


@dataclass
class Segment:
    """Codes and sensor level held from start to stop; reset asserts RST first."""

    codes: object
    level: float
    start: float
    stop: float
    reset: bool


@dataclass
class Reading:
    """The differential output at the end of a segment, with the channel's state."""

    value: float
    output_cm: float
    ota_low: float
    ota_high: float
    summing_cm_error: float
    supply: float
    problems: list = field(default_factory=list)


def check_state(reading):
    """Reasons why the channel is not in its working state, if any."""
    problems = []
    if not OUTPUT_CM[0] <= reading.output_cm <= OUTPUT_CM[1]:
        problems.append(f"output common mode {reading.output_cm:.3f} V outside "
                        f"{OUTPUT_CM[0]}..{OUTPUT_CM[1]} V")
    if reading.ota_low < OTA_RANGE[0] or reading.ota_high > OTA_RANGE[1]:
        problems.append(f"OTA outputs reach {reading.ota_low:.3f}..{reading.ota_high:.3f} V, "
                        f"outside {OTA_RANGE[0]}..{OTA_RANGE[1]} V")
    if abs(reading.summing_cm_error) > SUMMING_CM:
        problems.append(f"summing nodes {reading.summing_cm_error * 1e3:+.1f} mV from VCM")
    return problems


def read_state(data, start, stop):
    """Reading and state of the channel over one window."""
    def mean(name):
        return measure.window_mean(data["time"], data[name], start, stop)

    inside = (data["time"] >= start) & (data["time"] <= stop)
    ota = np.concatenate((data["v(x1.xdut.cap)"][inside], data["v(x1.xdut.can)"][inside]))
    if ota.size == 0:
        raise SpiceError(f"no samples between {start:.6g} and {stop:.6g} s")
    reading = Reading(
        value=mean("v(outp)") - mean("v(outn)"),
        output_cm=(mean("v(outp)") + mean("v(outn)")) / 2,
        ota_low=float(ota.min()),
        ota_high=float(ota.max()),
        summing_cm_error=(mean("v(inp)") + mean("v(inn)")) / 2 - mean("v(x1.vcm)"),
        supply=mean("v(vdd)"),
    )
    reading.problems = check_state(reading)
    return reading


class Session:
    """One ngspice process running one transient of the channel in steps.

    Codes, RST and the sensor level change between segments while the
    transient is stopped, so the circuit, and with it the mismatch sample,
    stays the same, and each segment starts from where the last one ended.
    """

    def __init__(self, folder, header, netlist, sensor, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.sensor = sensor
        self.name = name
        self.segments = []
        self.data = None
        self.read = 0
        self.process = None
        self.running = False
        self.lines = queue.Queue()
        self.count = 0
        write_spiceinit(self.folder)

    @property
    def elapsed(self):
        """Transient simulated so far, in seconds."""
        return self.segments[self.read - 1].stop if self.read else 0.0

    def deck(self):
        # chgtol 1e-12 ends the rejected timepoints at the carrier edges, and
        # with steps of up to TMAX a trim point takes about half the CPU.
        # Against reltol 1e-4 with 200 ns steps, a trim point at tt with 400 ns
        # steps read its held sensitivity 0.09 % high (0.07 % with the old
        # chgtol and 200 ns), and 1 us or 2 us steps read the same codes,
        # sensitivity and offset.
        lines = [
            f"naicap channel session {self.name}",
            f".include {self.header}",
            f".include {self.netlist}",
            *[f".include {ROOT / level}" for level in LEVELS],
            ".option method=gear reltol=1e-3 chgtol=1e-12",
            "vdd vdd 0 {vdd}",
            f"x1 vdd outp outn car inp inn naicap_tb dc={self.sensor.dc:.9g} "
            f"csw={self.sensor.switched_ff:.9g}",
            *self.sensor.elements(),
            ".save " + " ".join(PROBES),
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def hold(self, codes, level, duration):
        """Add a segment; a change of codes restarts the channel with RST."""
        start = self.segments[-1].stop if self.segments else 0.0
        reset = bool(self.segments) and codes != self.segments[-1].codes
        self.sensor.signs(level)
        self.segments.append(Segment(codes, level, start, start + duration, reset))

    def extend(self, duration):
        """Hold the last segment longer; its reading is taken again."""
        self.segments[-1].stop += duration
        self.read = min(self.read, len(self.segments) - 1)

    def period_mean(self, stop):
        """Differential output over the carrier period that ends at stop."""
        data = self.data
        return (measure.window_mean(data["time"], data["v(outp)"], stop - PERIOD, stop)
                - measure.window_mean(data["time"], data["v(outn)"], stop - PERIOD, stop))

    def advance(self):
        """Run to the end of the last segment; readings of the new ones."""
        if self.read == len(self.segments):
            return []
        if self.process is None:
            self._start()
        self._alter_sources()
        stop = self.segments[-1].stop
        commands = ["delete all", f"stop when time > {stop:.9g}"]
        commands.append("resume" if self.running else f"tran 200n {TSTOP:.9g} 0 {TMAX:.9g}")
        self.running = True
        output = self.folder / f"{self.name}.txt"
        commands.append(f"wrdata {output.name} " + " ".join(PROBES))
        self._send(commands)
        data = measure.read_wrdata(output, PROBES)
        self.data = data
        if data["time"][-1] < stop - 1e-9:
            raise SpiceError(f"{self.name}: transient ended at {data['time'][-1]:.6g} s, "
                             f"before {stop:.6g} s")
        readings = []
        for segment in self.segments[self.read:]:
            reading = read_state(data, segment.stop - WINDOW, segment.stop)
            if reading.problems:
                raise SpiceError(f"{self.name}: channel not in its working state at "
                                 f"{segment.stop * 1e6:.0f} us: " + "; ".join(reading.problems))
            readings.append(reading)
        self.read = len(self.segments)
        return readings

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _alter_sources(self):
        """Piecewise-linear levels for the code pins, RST and sensor switches."""
        first = self.segments[0]
        rst = [(0.0, 1.0), (RESET_START, 1.0), (RESET_START + EDGE, 0.0)]
        pins = {name: [(0.0, float(level))] for name, level in first.codes.pins().items()}
        signs = self.sensor.signs(first.level)
        switches = {}
        for index, sign in enumerate(signs):
            switches[f"p{index}"] = [(0.0, float(sign > 0))]
            switches[f"n{index}"] = [(0.0, float(sign < 0))]
        for segment in self.segments[1:]:
            edge = segment.start
            if segment.reset:
                rst += [(edge, 0.0), (edge + EDGE, 1.0),
                        (edge + RESET_TIME, 1.0), (edge + RESET_TIME + EDGE, 0.0)]
            for name, level in segment.codes.pins().items():
                _step(pins[name], edge, float(level))
            for index, sign in enumerate(self.sensor.signs(segment.level)):
                _step(switches[f"p{index}"], edge, float(sign > 0))
                _step(switches[f"n{index}"], edge, float(sign < 0))
        supply = f"{self._vdd():.6g}"
        commands = [f"alter @v.x1.xdrive.vrst[pwl] = {pwl(_scaled(rst, supply))}"]
        for name in CODE_SOURCES:
            commands.append(f"alter @v.x1.xdrive.v{name}[pwl] = {pwl(_scaled(pins[name], supply))}")
        for name, points in switches.items():
            commands.append(f"alter @v{name}[pwl] = {pwl(_hold_end(points))}")
        self._send(commands)

    def _vdd(self):
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", self.header.read_text())
        if not match:
            raise SpiceError(f"{self.header}: no .param vdd line")
        return float(match.group(1))

    def _start(self):
        deck = self.folder / f"{self.name}.sp"
        deck.write_text(self.deck())
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        threading.Thread(target=self._pump, daemon=True).start()

    def _pump(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _send(self, commands):
        """Send commands and wait for ngspice to finish them; fail on any error."""
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join(commands + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError as error:
            raise SpiceError(f"{self.name}: ngspice is gone: {error}") from error
        while True:
            try:
                line = self.lines.get(timeout=TIMEOUT)
            except queue.Empty:
                self.process.kill()
                raise SpiceError(f"{self.name}: ngspice gave no answer in {TIMEOUT} s") from None
            if line is None:
                raise SpiceError(f"{self.name}: ngspice exited; see {self.log.name}")
            self.log.write(line)
            self.log.flush()
            if line.strip() == marker:
                return
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line \
                    or "Timestep too small" in line:
                raise SpiceError(f"{self.name}: {line.strip()}")


def _step(points, edge, level):
    if points[-1][1] != level:
        points += [(edge, points[-1][1]), (edge + EDGE, level)]


def _scaled(points, supply):
    return _hold_end([(time, level * float(supply)) for time, level in points])


def _hold_end(points):
    """A last point far out, so the level holds to the end of the run."""
    return points + [(TSTOP, points[-1][1])]


def differential(data):
    return data["v(outp)"] - data["v(outn)"]


SETTLED = 3e-3


class Channel:
    """The channel as the trim sees it: codes and imbalance in, volts out.

    Each request is held in one running session. A change of codes restarts
    the channel with RST, as the control logic does, and is read after
    settle_reset; a change of the sensor alone is read after settle_step.
    A reading whose last two carrier periods still differ by more than
    settled of its step (or SETTLED_V) is held one period longer, up to
    EXTENSION.
    """

    SETTLED_V = 0.1e-3
    EXTENSION = 300e-6

    def __init__(self, session, settle_first, settle_step, settle_reset, settled=SETTLED):
        self.session = session
        self.settle_first = settle_first
        self.settle_step = settle_step
        self.settle_reset = settle_reset
        self.settled = settled
        self.last = 0.0

    def measure(self, requests):
        values = []
        for codes, level in requests:
            segments = self.session.segments
            if not segments:
                duration = RESET_START + self.settle_first
            elif codes != segments[-1].codes:
                duration = RESET_TIME + self.settle_reset
            else:
                duration = self.settle_step
            self.session.hold(codes, level, duration)
            values.append(self._settled_reading())
        return values

    def _settled_reading(self):
        segment = self.session.segments[-1]
        limit = segment.stop + self.EXTENSION
        while True:
            (reading,) = self.session.advance()
            change = reading.value - self.session.period_mean(segment.stop - PERIOD)
            if abs(change) <= max(self.SETTLED_V, self.settled * abs(reading.value - self.last)):
                break
            if segment.stop + PERIOD > limit:
                raise SpiceError(f"{self.session.name}: output still moving by {change * 1e3:.3f} mV "
                                 f"a period at {segment.stop * 1e6:.0f} us")
            self.session.extend(PERIOD)
        self.last = reading.value
        return reading.value

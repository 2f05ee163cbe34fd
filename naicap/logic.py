"""Logic bench: naicap_ctrl in Icarus, around the channel model."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl/naicap_ctrl.sv"
STUB = ROOT / "benches/logic_channel_stub.sv"
MODEL = ROOT / "model/naicap_model.sv"
GATES = ROOT / "build/flow/naicap_ctrl.v"
CELL_VERILOG = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
FIGURES = ("failures", "unknown_outputs")

# top module, bench file, and whether it instantiates the channel model
BENCHES = [
    ("naicap_logic_tb", ROOT / "benches/logic_tb.sv", True),
    ("naicap_logic_reset_tb", ROOT / "benches/logic_reset_tb.sv", False),
]

FIGURE_LINE = re.compile(r"(\w+) = (.*)")


class LogicError(Exception):
    pass


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def parse(text, bench="bench"):
    """Figures of one bench's output; each must appear exactly once, as a count."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise LogicError(f"{bench}: {name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"{bench}: {name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise LogicError(f"{bench}: no {' or '.join(missing)} in its output")

    # the counts must agree with the lines that the bench printed for them
    lines = text.splitlines()
    fails = sum(line.startswith("FAIL") for line in lines)
    unknowns = sum(line.startswith("UNKNOWN") for line in lines)
    if fails != values["failures"] or unknowns != values["unknown_outputs"]:
        raise LogicError(f"{bench}: counts {values} disagree with {fails} FAIL and "
                         f"{unknowns} UNKNOWN lines")
    return values


def run_tool(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except FileNotFoundError as error:
        raise LogicError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise LogicError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def run_bench(top, bench, sources, folder, plusargs=()):
    """Compile one bench with its sources and run it; returns its figures."""
    image = folder / f"{top}.vvp"
    if image.exists():
        image.unlink()
    progress(f"compiling {top}")
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(image), str(bench)]
             + [str(source) for source in sources], f"iverilog {top}")
    progress(f"running {top}")
    output = run_tool(["vvp", "-n", str(image), *plusargs], f"vvp {top}")
    (folder / f"{top}.log").write_text(output)
    for line in output.splitlines():
        progress(f"  {line}")
    return parse(output, top)


def block_parameters(folder):
    """Parameter file of the channel model from block runs of the signoff point."""
    from naicap import model

    try:
        _, header, netlist, vcar = model.point()
        progress("block runs for the channel model's parameters")
        _, _, params, _ = model.prepare(folder, header, netlist, vcar)
    except (model.ModelError, model.spice.SpiceError) as error:
        raise LogicError(f"channel model parameters: {error}") from None
    return params


def gate_sources(netlist):
    """A routed netlist and the kit's cell models, in place of the RTL."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    sources = [netlist] + [kit / model for model in CELL_VERILOG]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing {source}")
    return sources


def run(folder, model=STUB, params=None, design=None):
    """Both benches; the sums of their figures."""
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+params={params}"] if params else []
    design = design or [DESIGN]
    totals = dict.fromkeys(FIGURES, 0)
    for top, bench, with_model in BENCHES:
        sources = ([model] if with_model else []) + list(design)
        values = run_bench(top, bench, sources, folder, plusargs if with_model else [])
        for name in FIGURES:
            totals[name] += values[name]
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="naicap_ctrl logic bench and reset test")
    parser.add_argument("--model", type=Path, default=STUB,
                        help="channel model file (default: the bench's stand-in)")
    parser.add_argument("--params", type=Path, help="model parameter file, passed as +params")
    parser.add_argument("--blocks", action="store_true",
                        help="the real-number model, with parameters from block runs of the point")
    parser.add_argument("--gates", type=Path, nargs="?", const=GATES,
                        help="run a routed netlist with the kit's cell models in place of the RTL "
                             "(default build/flow/naicap_ctrl.v)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        model_file, params = args.model.resolve(), args.params.resolve() if args.params else None
        design = gate_sources(args.gates.resolve()) if args.gates else None
        if args.blocks:
            params, model_file = block_parameters(folder), MODEL
        totals = run(folder, model_file, params, design)
    except LogicError as error:
        progress(f"failed: {error}")
        return 1
    for name in FIGURES:
        print(f"{name} = {totals[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

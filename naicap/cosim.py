"""Routed naicap_ctrl in ngspice through d_cosim."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from naicap import gates
from naicap.gates import GateError

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build/flow"
NETLIST = FLOW / "naicap_ctrl.v"
SPEF = FLOW / "results/ihp-sg13g2/naicap_ctrl/base/6_final.spef"
CELL_VERILOG = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")

INPUTS = ("RSTN", "SCLK", "SDI", "CSN", "PHI1")
OUTPUTS = ("GAIN[4]", "GAIN[3]", "GAIN[2]", "GAIN[1]", "GAIN[0]", "OSIGN",
           "OFS[3]", "OFS[2]", "OFS[1]", "OFS[0]", "RST", "SDO")
WRAPPER = "naicap_ctrl_cosim"
UNKNOWN = "unknown"
DEFAULT_DRIVER = "sg13g2_buf_2"
DEFAULT_RECEIVER = "sg13g2_buf_1"
BUFFER = re.compile(r"sg13g2_buf_\d+$")

# iverilog's notes on the kit's cell models that do not touch the zero-delay function
BENIGN = (re.compile(r".*: sorry: ifnone with an edge-sensitive path is not supported\.$"),
          re.compile(r".*: warning: Timing checks are not supported\..*$"))


class CosimError(Exception):
    pass


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def port_bits(text):
    """Input and output bits of the gate netlist, in declaration order."""
    try:
        name, _, instances, _ = gates.parse(text)
    except GateError as error:
        raise CosimError(str(error)) from error
    body = re.search(r"\bmodule\s+\S+?\s*\(.*?\)\s*;(.*?)\bendmodule\b",
                     gates.strip_comments(text), re.S).group(1)
    inputs, outputs = [], []
    for statement in gates.statements(body):
        keyword = statement.split(None, 1)[0] if statement else ""
        if keyword == "input":
            inputs += gates.expand(statement)
        elif keyword == "output":
            outputs += gates.expand(statement)
    return name, inputs, outputs, instances


def check_ports(inputs, outputs):
    """Same bits as the channel's ports expect, in either direction."""
    if sorted(inputs) != sorted(INPUTS):
        raise CosimError(f"inputs {inputs} differ from the expected {list(INPUTS)}")
    if sorted(outputs) != sorted(OUTPUTS):
        raise CosimError(f"outputs {outputs} differ from the expected {list(OUTPUTS)}")


def boundary_cells(instances):
    """Kit buffer that drives each output pin, and the kit buffers on each input pin."""
    drivers, receivers = {}, {}
    loads = {}
    for cell, _, pins in instances:
        for pin, net in pins.items():
            net = gates.node(net) if net else ""
            if pin in ("X", "Y") and net in map(gates.node, OUTPUTS):
                if BUFFER.match(cell):
                    drivers[net] = cell
            elif pin not in ("X", "Y", "Q", "Q_N"):
                loads.setdefault(net, []).append(cell)
    for port in INPUTS:
        cells = loads.get(port, [])
        if cells and all(BUFFER.match(cell) for cell in cells):
            receivers[port] = cells
    return ({gates.node(port): drivers.get(gates.node(port)) for port in OUTPUTS},
            {port: receivers.get(port) for port in INPUTS})


def wrapper(module, inputs, outputs, inverted=()):
    """Verilog around the netlist with one input and one output vector."""
    # d_cosim's first bit of a vector is the Verilog vector's most significant
    width_in, width_out = len(INPUTS), len(OUTPUTS) + 1
    position_in = {port: width_in - 1 - i for i, port in enumerate(INPUTS)}
    position_out = {port: len(OUTPUTS) - 1 - i for i, port in enumerate(OUTPUTS)}

    connections = []
    for bits, vector, position in ((inputs, "logic_in", position_in),
                                   (outputs, "pins", position_out)):
        groups = {}
        for bit in bits:
            groups.setdefault(re.sub(r"\[\d+\]$", "", bit), []).append(bit)
        for base, members in groups.items():
            parts = [f"{vector}[{position[bit]}]" for bit in members]
            value = parts[0] if len(parts) == 1 else "{" + ", ".join(parts) + "}"
            connections.append(f"        .{base}({value})")
    mask = "".join("1" if port in inverted else "0" for port in OUTPUTS)
    lines = [
        "// naicap_ctrl between the vectors of d_cosim",
        "",
        "`timescale 1ns/1ps",
        "",
        f"module {WRAPPER} (",
        f"    input  wire [{width_in - 1}:0] logic_in,",
        f"    output wire [{width_out - 1}:0] logic_out",
        ");",
        "",
        f"    wire [{len(OUTPUTS) - 1}:0] pins;",
        "",
        f"    {module} core (",
        ",\n".join(connections),
        "    );",
        "",
        "    // Invert the outputs that are high in reset, and invert them back in",
        "    // their bridges, because d_cosim holds every output low at t = 0.",
        f"    assign logic_out[{width_out - 1}:1] = pins ^ {len(OUTPUTS)}'b{mask};",
        "",
        "    // flag any unknown output",
        "    assign logic_out[0] = (^pins) === 1'bx;",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def reset_bench(module):
    """Icarus bench that prints the outputs with RSTN held low."""
    ports = ", ".join(f".{port}({port.lower()})" for port in INPUTS)
    outputs = sorted({re.sub(r"\[\d+\]$", "", port) for port in OUTPUTS})
    return "\n".join([
        "`timescale 1ns/1ps",
        "module naicap_ctrl_reset;",
        "    reg rstn = 1'b0, sclk = 1'b0, sdi = 1'b0, csn = 1'b1, phi1 = 1'b0;",
        *[f"    wire [{width - 1}:0] {name};" for name, width in
          ((name, sum(re.sub(r"\[\d+\]$", "", port) == name for port in OUTPUTS))
           for name in outputs)],
        f"    {module} core ({ports}, "
        + ", ".join(f".{name}({name})" for name in outputs) + ");",
        "    initial begin",
        "        #10;",
        *[f'        $display("{port} = %b", {port});' for port in OUTPUTS],
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def reset_state(module, netlist, cell_models, folder):
    """Output levels with RSTN held low; an unknown one fails."""
    bench = folder / "naicap_ctrl_reset.v"
    bench.write_text(reset_bench(module))
    image = folder / "naicap_ctrl_reset.vvp"
    compile_logic([bench, netlist, *cell_models], image, "naicap_ctrl_reset")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                cwd=ROOT)
    except FileNotFoundError as error:
        raise CosimError(f"vvp: {error}") from error
    levels = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+(?:\[\d+\])?) = (\S+)", line.strip())
        if match and match.group(1) in OUTPUTS:
            levels[match.group(1)] = match.group(2)
    if result.returncode != 0 or sorted(levels) != sorted(OUTPUTS):
        raise CosimError(f"reset run gave {levels}:\n{result.stdout}{result.stderr}")
    unknown = [port for port, level in levels.items() if level not in ("0", "1")]
    if unknown:
        raise CosimError(f"outputs unknown with RSTN low: {', '.join(unknown)}")
    return {port: int(level) for port, level in levels.items()}


def compile_logic(sources, image, top=WRAPPER):
    """Compile the wrapper, netlist and cell models into the file d_cosim loads."""
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except FileNotFoundError as error:
        raise CosimError(f"iverilog: {error}") from error
    lines = (result.stdout + result.stderr).splitlines()
    benign = [line for line in lines if any(note.match(line) for note in BENIGN)]
    other = [line for line in lines if line.strip() and line not in benign]
    if result.returncode != 0 or other or not image.is_file():
        raise CosimError(f"iverilog exited with {result.returncode}:\n" + "\n".join(other))
    return len(benign)


def spice(image, drivers, receivers, caps, library, source="gate netlist", inverted=()):
    """Subcircuit naicap_ctrl: bridges, d_cosim and kit cells on its pins."""
    pins = gates.cell_pins(library)
    outputs = [gates.node(port) for port in OUTPUTS]
    ports = list(INPUTS) + outputs
    receiver_cells = {port: receivers.get(port) or [DEFAULT_RECEIVER] for port in INPUTS}
    driver_cells = {port: drivers.get(port) or DEFAULT_DRIVER for port in outputs}
    used = sorted({*sum(receiver_cells.values(), []), *driver_cells.values()})
    for cell in used:
        if cell not in pins:
            raise CosimError(f"cell {cell} is not in the cell library")
        if sorted(pins[cell]) != ["A", "VDD", "VSS", "X"]:
            raise CosimError(f"cell {cell} is not a buffer: pins {pins[cell]}")

    def cell_line(name, cell, a, x):
        nets = {"A": a, "X": x, "VDD": "VDD", "VSS": "VSS"}
        return f"x{name} {' '.join(nets[pin] for pin in pins[cell])} {cell}"

    digital_in = [f"{port.lower()}_d" for port in INPUTS]
    digital_out = [f"{port.lower()}_d" for port in outputs] + [f"{UNKNOWN}_d"]
    high = [gates.node(port) for port in OUTPUTS if port in inverted]
    low = [port for port in outputs if port not in high] + [UNKNOWN]
    lines = [f"* naicap_ctrl, routed netlist run in Icarus through d_cosim, "
             f"written by naicap.cosim from {source}",
             "",
             f".subckt naicap_ctrl {' '.join(ports)} VDD VSS params: vdd={{vdd}}",
             "",
             "* input cells of the routed netlist as transistors, the first of each",
             "* pin feeding the logic"]
    for port in INPUTS:
        for index, cell in enumerate(receiver_cells[port]):
            output = f"{port.lower()}_rx" if index == 0 else f"{port.lower()}_rx{index}"
            lines.append(cell_line(f"in_{port.lower()}{index or ''}", cell, port, output))
    lines += [
        "",
        "* The routed cells run event-driven in Icarus. As transistors their",
        "* flip-flops stopped the channel with 'timestep too small' and cost",
        "* about 200 s of CPU per 100 us, so only the pin cells are transistors.",
        f"ain [{' '.join(f'{port.lower()}_rx' for port in INPUTS)}] "
        f"[{' '.join(digital_in)}] naicap_ctrl_in",
        ".model naicap_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] null naicap_ctrl_logic",
        f".model naicap_ctrl_logic d_cosim(simulation=\"ivlng\" sim_args=[\"{image}\"])",
        "",
        "* The bridges put an unknown output at half the supply, and the",
        f"* node {UNKNOWN} goes high while any output is unknown. Outputs that",
        "* are high in reset come inverted from the logic, so that the operating",
        "* point sees the reset state.",
        f"aout [{' '.join(f'{port.lower()}_d' for port in low)}] "
        f"[{' '.join(f'{port.lower()}_a' if port != UNKNOWN else UNKNOWN for port in low)}] "
        "naicap_ctrl_out",
        ".model naicap_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}",
        "+ t_rise=0.2n t_fall=0.2n)"]
    if high:
        lines += [
            f"aoutinv [{' '.join(f'{port.lower()}_d' for port in high)}] "
            f"[{' '.join(f'{port.lower()}_a' for port in high)}] naicap_ctrl_out_inverted",
            ".model naicap_ctrl_out_inverted dac_bridge(out_low={vdd} out_high=0 "
            "out_undef={vdd/2}",
            "+ t_rise=0.2n t_fall=0.2n)"]
    lines += [
        "",
        "* output cells of the routed netlist as transistors"]
    for port in outputs:
        lines.append(cell_line(f"out_{port.lower()}", driver_cells[port], f"{port.lower()}_a",
                               port))

    # routed wire loads of the pins
    loads = []
    if caps:
        for port in ports:
            value = caps.get(gates.node(port))
            if value:
                loads.append(f"cw_{port.lower()} {port} VSS {value:.4g}")
    if loads:
        lines += ["", "* routed wire loads of the pins"] + loads
    lines.append(".ends naicap_ctrl")

    # used cells from the library, so that a deck includes one file
    for cell in used:
        body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", library,
                         re.M | re.S | re.I)
        lines += ["", body.group(0)]
    return "\n".join(lines) + "\n"


def spef_port_caps(text):
    """Wire capacitance of each net, keyed by its SPICE node name."""
    return {gates.node(net): value for net, value in gates.spef_caps(text).items()}


def generate(netlist, folder, library, cell_models, spef=None):
    """Write the wrapper, the compiled logic and the subcircuit into folder."""
    text = netlist.read_text()
    module, inputs, outputs, instances = port_bits(text)
    check_ports(inputs, outputs)
    drivers, receivers = boundary_cells(instances)
    for port, cell in {**receivers, **drivers}.items():
        if cell is None:
            progress(f"pin {port}: not on kit buffers alone, "
                     f"{DEFAULT_RECEIVER if port in INPUTS else DEFAULT_DRIVER} stands in")
    try:
        caps = spef_port_caps(spef.read_text()) if spef else None
    except GateError as error:
        raise CosimError(f"{spef}: {error}") from error

    folder.mkdir(parents=True, exist_ok=True)
    progress("running the netlist with RSTN low")
    levels = reset_state(module, netlist, cell_models, folder)
    inverted = [port for port in OUTPUTS if levels[port]]
    progress("outputs in reset: " + " ".join(f"{port}={levels[port]}" for port in OUTPUTS))
    wrapper_file = folder / f"{WRAPPER}.v"
    wrapper_file.write_text(wrapper(module, inputs, outputs, inverted))
    image = folder / "naicap_ctrl.vvp"
    progress(f"compiling {wrapper_file.name} with {netlist.name} and the kit's cell models")
    notes = compile_logic([wrapper_file, netlist, *cell_models], image)
    progress(f"{image.name} written, {notes} notes of iverilog on the cell models' "
             "timing blocks, which a zero-delay run ignores")

    # Name the image under $ROOT, which signoff replaces by the project's root.
    # ngspice runs in a run folder of its own, where a relative path fails.
    image = image.resolve()
    deck = spice(f"$ROOT/{image.relative_to(ROOT)}" if image.is_relative_to(ROOT) else image,
                 drivers, receivers, caps, library, netlist.name, inverted)
    output = folder / "naicap_ctrl.spice"
    output.write_text(deck)
    progress(f"{output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}: "
             f"{len(instances)} routed cells, {len(INPUTS)} inputs, {len(OUTPUTS)} outputs"
             f"{', wire loads from ' + spef.name if spef else ''}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed naicap_ctrl for ngspice through d_cosim")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--no-spef", action="store_true", help="leave out the routed wire loads")
    parser.add_argument("--out", type=Path, default=FLOW)
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        library = (kit / gates.CELL_SPICE).read_text()
        models = [kit / model for model in CELL_VERILOG]
        for model in models:
            if not model.is_file():
                raise CosimError(f"no cell model {model}")
        generate(args.netlist, args.out, library, models, None if args.no_spef else args.spef)
    except (CosimError, GateError, OSError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

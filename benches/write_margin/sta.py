import re
import subprocess
from pathlib import Path

DRIVER = "sg13g2_inv_1"
LIMIT = 0.10                        # transistor delay against STA's, either way
SLEW_SPAN = 0.6                     # 20 % to 80 % of a linear ramp
TOP = "fanout_net"
UNIT = re.compile(r"^(time|capacitance|resistance|voltage|current|power|distance) (\S+)$")
RESULT = re.compile(r"^path (\S+) (rise|fall) (\S+) (rise|fall) (none|[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$")


class StaError(RuntimeError):
    pass


def edge(start, end):
    if start == end:
        raise ValueError(f"no edge from level {start} to level {end}")
    return "rise" if end > start else "fall"


def error(transistor, sta):
    if sta <= 0:
        raise StaError(f"STA gives a delay of {sta * 1e12:.1f} ps, not a positive one")
    return transistor / sta - 1


def within(transistor, sta, limit=LIMIT):
    return abs(error(transistor, sta)) <= limit


# NETLIST

def port(pin):
    return f"{pin.lower()}_in"


def driver_instances(cell, mode, prefix="", skip=()):
    """An inv_1 on every input pin; chain makes each complement from its true rail."""
    ports, lines = [], []
    for pin, complement in cell.rail_pairs:
        if pin in skip:
            continue
        true = f"{prefix}{pin.lower()}"
        ports.append(port(true))
        lines.append(f"  {DRIVER} XD{true.upper()} (.A({port(true)}), .Y({true}));")
        if not complement:
            continue
        other = f"{prefix}{complement.lower()}"
        source = true
        if mode == "pair":
            source = port(other)
            ports.append(source)
        lines.append(f"  {DRIVER} XD{other.upper()} (.A({source}), .Y({other}));")
    return ports, lines


def cell_instance(cell, name, tag, nets, loaded=None, loads=2):
    pins = [f".{pin}({nets.get(pin, pin.lower())})" for pin in [*cell.inputs, *cell.outputs]]
    lines = [f"  {cell.name} {name} ({', '.join(pins)});"]
    for pin in cell.outputs if loaded is None else loaded:
        for index in range(loads):
            lines.append(f"  {DRIVER} XL{tag}{pin.upper()}{index} "
                         f"(.A({nets.get(pin, pin.lower())}), .Y(l{tag}_{pin.lower()}{index}));")
    return lines


def driving_copy(cell, pin):
    """The drivers of the cell arrangement: inv_1 on X1's other pairs, and XDRV, a copy of the
    cell whose first output pair drives the written pair and whose inputs come from inv_1."""
    pair = next((pair for pair in cell.rail_pairs if pin in pair), None)
    if pair is None:
        raise ValueError(f"{cell.name} has no input pair with {pin}")
    inputs, lines = driver_instances(cell, "chain", skip=(pair[0],))
    output, output_n = cell.output_pairs[0]
    written = {output: pair[0].lower()}
    if output_n and pair[1]:
        written[output_n] = pair[1].lower()
    copy_inputs, copy_drivers = driver_instances(cell, "chain", prefix="drv_")
    others = [name for name in cell.outputs if name not in written]
    nets = {name: f"drv_{name.lower()}" for name in [*cell.inputs, *others]}
    lines += copy_drivers
    lines += cell_instance(cell, "XDRV", "DRV", {**nets, **written}, loaded=others)
    return inputs + copy_inputs, lines


def verilog(cell, count, mode, written=None, loads=2):
    """The bench's fan-out net with the bench's instance and net names, and the outputs of
    the watched cell X1 on ports. The cell arrangement needs the written pin."""
    if mode not in ("chain", "pair", "cell"):
        raise ValueError(f"no STA netlist for the '{mode}' arrangement")
    if count < 1:
        raise ValueError(f"a fan-out of {count} cells")
    if mode == "cell":
        if written is None:
            raise ValueError("the cell arrangement needs the written pin")
        inputs, lines = driving_copy(cell, written)
    else:
        inputs, lines = driver_instances(cell, mode)
    outputs = [pin.lower() for pin in cell.outputs]
    lines += cell_instance(cell, "X1", "", {}, loads=loads)
    for index in range(2, count + 1):
        lines += cell_instance(cell, f"XC{index}", f"C{index}",
                               {pin: f"c{index}_{pin.lower()}" for pin in cell.outputs})
    wires = sorted({name for line in lines for name in re.findall(r"\.\w+\((\w+)\)", line)}
                   - set(inputs) - set(outputs))
    header = [f"module {TOP} ({', '.join(inputs + outputs)});",
              f"  input {', '.join(inputs)};",
              f"  output {', '.join(outputs)};",
              f"  wire {', '.join(wires)};"]
    return "\n".join(header + lines + ["endmodule"]) + "\n"


# EDGES AND CONSTANTS

def stimulus(cell, fight, mode, driver=None):
    """Start ports with their edges, end ports with their edges, and held ports with their levels,
    for one write of the bench. The cell arrangement needs the driving copy's transition."""
    pin = fight.case.pin
    complement = next(other for true, other in cell.rail_pairs if true == pin)
    before, after = fight.case.start[pin], fight.case.end[pin]
    ends = [(name.lower(), edge(1 - level, level)) for name, level in fight.outputs.items()]
    if not ends:
        raise ValueError(f"{fight.case.name}: no output changes, so there is no delay to compare")
    if mode == "cell":
        if driver is None:
            raise ValueError(f"{fight.case.name}: the cell arrangement needs the driving copy's "
                             "transition")
        starts = [(port(f"drv_{driver.pin.lower()}"),
                   edge(1 - driver.start[driver.pin], 1 - driver.end[driver.pin]))]
        held = held_ports(cell, pin, fight.case.start, "chain")
        held.update(held_ports(cell, driver.pin, driver.start, "chain", "drv_"))
        return starts, ends, held
    starts = [(port(pin), edge(1 - before, 1 - after))]
    if complement and mode == "pair":
        starts.append((port(complement), edge(before, after)))
    return starts, ends, held_ports(cell, pin, fight.case.start, mode)


def held_ports(cell, pin, levels, mode, prefix=""):
    """The driver inputs of every pair but pin's, at the levels that the bench's ramps hold."""
    held = {}
    for true, other in cell.rail_pairs:
        if true == pin:
            continue
        level = levels[true]
        held[port(f"{prefix}{true.lower()}")] = 1 - level
        if other and mode == "pair":
            held[port(f"{prefix}{other.lower()}")] = level
    return held


# OPENSTA

def script(libraries, netlist, starts, ends, held, slew):
    lines = [f"read_liberty {{{Path(library).resolve()}}}" for library in libraries]

    # Each library read sets the command units to its own, so they are set after the last.
    lines += ["set_cmd_units -time ps -capacitance fF", "report_units"]
    lines += [f"read_verilog {netlist}", f"link_design {TOP}"]
    lines += [f"set_case_analysis {level} [get_ports {name}]" for name, level in held.items()]
    lines.append(f"set_input_transition {slew * 1e12:.6g} [get_ports {{{' '.join(name for name, _ in starts)}}}]")
    lines += [
        "proc path_delay {from from_edge to to_edge} {",
        "  set ends [find_timing_paths -unconstrained -${from_edge}_from [get_ports $from] "
        "-${to_edge}_to [get_ports $to] -path_delay max]",
        "  if {[llength $ends] == 0} {",
        '    puts "path $from $from_edge $to $to_edge none"',
        "    return",
        "  }",
        "  set points [get_property [lindex $ends 0] points]",
        '  puts "path $from $from_edge $to $to_edge [get_property [lindex $points end] arrival]"',
        "}",
    ]
    lines += [f"path_delay {start} {start_edge} {end} {end_edge}"
              for start, start_edge in starts for end, end_edge in ends]
    return "\n".join(lines) + "\n"


def read_report(text, starts, ends):
    """Delay in seconds of every start to every end from the script's output.

    Every line must be one of the script's own results, so a warning, an error or
    any other line fails.
    """
    found, units = {}, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        unit = UNIT.match(line.strip())
        if unit:
            units[unit.group(1)] = unit.group(2)
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise StaError(f"OpenSTA printed an unexpected line: {line.strip()}")
        key = match.group(1, 2, 3, 4)
        if key in found:
            raise StaError(f"OpenSTA reported {' '.join(key)} twice")
        if match.group(5) == "none":
            raise StaError(f"no timing path from {key[0]} ({key[1]}) to {key[2]} ({key[3]}); "
                           "a library may lack the arc")
        found[key] = float(match.group(5)) * 1e-12
    if units.get("time") != "1ps":
        raise StaError(f"OpenSTA's time unit is {units.get('time', 'not reported')}, not 1ps")
    wanted = {(start, start_edge, end, end_edge) for start, start_edge in starts
              for end, end_edge in ends}
    missing = wanted - set(found)
    if missing:
        raise StaError("OpenSTA reported no delay from " + ", ".join(
            f"{key[0]} ({key[1]}) to {key[2]} ({key[3]})" for key in sorted(missing)))
    if set(found) - wanted:
        raise StaError(f"OpenSTA reported paths that were not asked for: {sorted(set(found) - wanted)}")
    return found


def run_sta(folder, script_text, netlist_text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fanout.v").write_text(netlist_text)
    (folder / "fanout.tcl").write_text(script_text)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "fanout.tcl"], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, check=False)
    except FileNotFoundError:
        raise StaError("OpenSTA (sta) is not on PATH") from None
    (folder / "sta.log").write_text(done.stdout)
    if done.returncode:
        raise StaError(f"OpenSTA exited with status {done.returncode} in {folder}: "
                       + " ".join(done.stdout.split("\n")[:3]).strip())
    return done.stdout


def check_libraries(libraries):
    for library in libraries:
        if not Path(library).is_file():
            raise StaError(f"no library {library}")


def check_corner(library, vdd, temperature):
    """The library's nominal supply and temperature must be the corner's."""
    text = Path(library).read_text()
    for name, want in (("nom_voltage", vdd), ("nom_temperature", temperature)):
        match = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.MULTILINE)
        if not match:
            raise StaError(f"{library}: no {name}")
        if abs(float(match.group(1)) - want) > 1e-6:
            raise StaError(f"{library}: {name} is {match.group(1)}, the corner's is {want:g}")


def delay(cell, fight, count, mode, libraries, folder, ramp, driver=None):
    """STA's delay from the driver's input to each changing output of X1, and the latest."""
    check_libraries(libraries)
    starts, ends, held = stimulus(cell, fight, mode, driver)
    text = run_sta(folder, script(libraries, "fanout.v", starts, ends, held, SLEW_SPAN * ramp),
                   verilog(cell, count, mode, fight.case.pin))
    paths = read_report(text, starts, ends)
    outputs = {end: max(paths[(start, start_edge, end, end_edge)] for start, start_edge in starts)
               for end, end_edge in ends}
    return max(outputs.values()), outputs

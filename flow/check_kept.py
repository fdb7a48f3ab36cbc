"""Checks that the kept timing cells and flip-flops leave the flow as synthesized."""
import re
import sys
from collections import defaultdict
from pathlib import Path

MODULE = re.compile(r"^module (\S+?)\s*\((.*?)^endmodule", re.M | re.S)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*(\\\S+|[\w\[\]]+)\s*\)")
LINE = re.compile(r"^(.*_delay)\.chain\[(\d+)\]\.buffer/cell$")
CELL = re.compile(r"^(\S+_delay\.chain\[\d+\]\.buffer|\S*_load|\S*_flop|stop_invert|stage\[\d\]\.gate)/\w+$")
FLOP = re.compile(r"^((start|finish)\[\d\]|rearm)\$")
FLOP_COUNT = 5

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO"}


def read_modules(path):
    """{module: {instance: (cell, {pin: net})}} of a netlist."""
    modules = {}
    for name, body in MODULE.findall(Path(path).read_text()):
        instances = {}
        for cell, instance, pins in INSTANCE.findall(body):
            if cell == "module":
                continue
            instances[instance.lstrip("\\")] = (cell, {pin: net.lstrip("\\") for pin, net in PIN.findall(pins)})
        modules[name.lstrip("\\")] = instances
    return modules


def read_netlist(path, module):
    """Kit-cell instances of one module as {name: (cell, {pin: net})}, kept wrappers opened as NAME/INNER."""
    modules = read_modules(path)
    if module not in modules:
        raise ValueError(f"{path}: no module {module}")

    instances = {}
    for name, (cell, pins) in modules[module].items():
        if cell not in modules:
            instances[name] = (cell, pins)
            continue
        for inner, (inner_cell, inner_pins) in modules[cell].items():
            outer = {pin: pins.get(net, f"{name}/{net}") for pin, net in inner_pins.items()}
            instances[f"{name}/{inner}"] = (inner_cell, outer)
    return instances


def loads(instances):
    """{net: set of (instance, pin)} for every input pin."""
    found = defaultdict(set)
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS:
                found[net].add((name, pin))
    return found


def kept(instances):
    """Delay lines as {line: [stages]}, the other kept cells and the kept flip-flops, by name."""
    lines = defaultdict(dict)
    cells = []
    flops = []
    for name in instances:
        if line := LINE.match(name):
            lines[line.group(1)][int(line.group(2))] = name
        if CELL.match(name):
            cells.append(name)
        elif FLOP.match(name):
            flops.append(name)
    return {line: [stages[k] for k in sorted(stages)] for line, stages in lines.items()}, sorted(cells), sorted(flops)


def compare(synthesized, final):
    """Differences between the kept parts of two netlists, as sentences."""
    lines, cells, flops = kept(synthesized)
    if not lines or not cells or len(flops) != FLOP_COUNT:
        return [f"the synthesized netlist has {len(lines)} delay lines, {len(cells)} kept cells and "
                f"{len(flops)} of the {FLOP_COUNT} kept flip-flops"]

    problems = []
    final_lines, final_cells, final_flops = kept(final)
    if final_lines != lines:
        problems.append("the delay line buffers differ from the synthesized ones")
    if final_cells != cells:
        problems.append("the kept cells differ from the synthesized ones")
    if final_flops != flops:
        problems.append("the kept flip-flops differ from the synthesized ones")
    if problems:
        return problems

    for name in cells + flops:
        if final[name][0] != synthesized[name][0]:
            problems.append(f"{name} is {final[name][0]}, synthesized as {synthesized[name][0]}")

    # Nets of kept parts
    # Every pin of a kept gate, and the outputs of the flip-flops, must reach the same kept pins, and
    # nothing may be added to a net that a kept part drives. The flip-flops' clears and data come
    # from logic that the flow may rebuild.
    synthesized_loads = loads(synthesized)
    final_loads = loads(final)
    stable = set(cells) | set(flops)
    sequential = set(flops) | {name for name in cells if name.endswith("_flop/cell")}
    for name in cells + flops:
        for pin, net in sorted(synthesized[name][1].items()):
            output = pin in OUTPUT_PINS
            if name in sequential and not output:
                continue
            before = synthesized_loads[net]
            after = final_loads[final[name][1].get(pin)]
            if {load for load in after if load[0] in stable} != {load for load in before if load[0] in stable}:
                problems.append(f"{name}/{pin} reaches other kept pins than after synthesis")
            if output and len(after) != len(before):
                problems.append(f"{name}/{pin} drives {len(after)} pins, {len(before)} after synthesis")
    return problems


def main(run):
    results = Path(run) / "results/sky130hd/pestac_ctrl/base"
    synthesized = read_netlist(results / "1_2_yosys.v", "pestac_ctrl")
    final = read_netlist(results / "6_final.v", "pestac_ctrl")
    problems = compare(synthesized, final)
    for problem in problems:
        print(f"kept cells: {problem}")
    if problems:
        return 1

    lines, cells, flops = kept(final)
    stages = sum(len(names) for names in lines.values())
    print(f"kept cells: {len(lines)} delay lines of {stages} buffers, {len(cells)} timing cells in all "
          f"and {len(flops)} flip-flops as synthesized")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

"""Checks that the delay lines and CHARGE flip-flops leave the flow as synthesized."""
import re
import sys
from collections import defaultdict
from pathlib import Path

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*(\\\S+|[\w\[\]]+)\s*\)")
BUFFER = re.compile(r"^(.*_delay)\.chain\[(\d+)\]\.buffer/cell$")
FLOP = re.compile(r"^(mark|start|finish)\[\d+\]\$")

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO"}

# Ports of the RTL stage and of the kit buffer that replaces it
STAGE_PINS = {"in": "A", "out": "X"}


def read_netlist(path, module):
    """Instances of one module as {name: (cell, {pin: net})}."""
    text = Path(path).read_text()
    match = re.search(rf"^module {re.escape(module)}\s*\(.*?^endmodule", text, re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no module {module}")

    instances = {}
    for cell, name, body in INSTANCE.findall(match.group(0)):
        if cell == "module":
            continue
        pins = {pin: net.lstrip("\\") for pin, net in PIN.findall(body)}
        name = name.lstrip("\\")
        if cell == "pestac_buffer":
            cell, name = None, name + "/cell"
            pins = {STAGE_PINS[pin]: net for pin, net in pins.items()}
        instances[name] = (cell, pins)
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
    lines = defaultdict(dict)
    flops = []
    for name in instances:
        buffer = BUFFER.match(name)
        if buffer:
            lines[buffer.group(1)][int(buffer.group(2))] = name
        elif FLOP.match(name):
            flops.append(name)
    return {line: [stages[k] for k in sorted(stages)] for line, stages in lines.items()}, sorted(flops)


def compare(synthesized, final, stage_cell):
    """Differences between the kept parts of two netlists, as sentences."""
    problems = []
    lines, flops = kept(synthesized)
    final_lines, final_flops = kept(final)
    if not lines or not flops:
        return ["the synthesized netlist has no delay lines or no CHARGE flip-flops"]
    if final_lines != lines:
        problems.append("the delay line buffers differ from the synthesized ones")
    if final_flops != flops:
        problems.append("the CHARGE flip-flops differ from the synthesized ones")
    if problems:
        return problems

    synthesized_loads = loads(synthesized)
    final_loads = loads(final)
    stable = {name for stages in lines.values() for name in stages} | set(flops)

    for name in flops:
        if final[name][0] != synthesized[name][0]:
            problems.append(f"{name} is {final[name][0]}, synthesized as {synthesized[name][0]}")

    for line, stages in lines.items():
        cells = {final[name][0] for name in stages}
        if cells != {stage_cell}:
            problems.append(f"{line} has {sorted(cells)}, synthesized as {stage_cell}")

        for position, name in enumerate(stages):
            for pin in ("A", "X"):
                before = synthesized_loads[synthesized[name][1][pin]]
                after = final_loads[final[name][1][pin]]
                kept_before = {load for load in before if load[0] in stable}
                kept_after = {load for load in after if load[0] in stable}
                if kept_after != kept_before:
                    problems.append(f"{name}/{pin} reaches other kept pins than after synthesis")
                if pin == "X" and len(after) != len(before):
                    problems.append(f"{name}/X drives {len(after)} pins, {len(before)} after synthesis")
    return problems


def main(run):
    results = Path(run) / "results/sky130hd/pestac_ctrl/base"
    synthesized = read_netlist(results / "1_2_yosys.v", "pestac_ctrl")
    (stage_cell, _), = read_netlist(results / "1_2_yosys.v", "pestac_buffer").values()
    final = read_netlist(results / "6_final.v", "pestac_ctrl")
    problems = compare(synthesized, final, stage_cell)
    for problem in problems:
        print(f"kept cells: {problem}")
    if problems:
        return 1

    lines, flops = kept(final)
    stages = sum(len(names) for names in lines.values())
    print(f"kept cells: {len(lines)} delay lines of {stages} buffers and {len(flops)} CHARGE flip-flops as synthesized")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

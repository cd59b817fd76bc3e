#!/usr/bin/env python3
"""Clock-domain crossings of the elaborated logic"""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Clock nets of the product and the domains they name
CLOCKS = {"ref_clk": "ref", "fb": "fb", "clk_ref4": "clk_ref4", "clk_fb4": "clk_fb4"}

# Inputs that belong to a clock domain. fb_j is the divider's Johnson state, which moves one bit an fb
# step; the register port runs on clk_ref4. Every other input but the reset is an analog flag.
INPUT_DOMAINS = {"fb_j": "fb", "reg_addr": "clk_ref4", "reg_wdata": "clk_ref4", "reg_write": "clk_ref4"}
CODED_INPUTS = {"fb_j"}
RESETS = {"rst_n"}
ASYNC = "async"

SYNC_MODULE = "qpll_sync"
RESET_SYNC_MODULE = "qpll_reset_sync"
GRAY_MODULE = "qpll_gray_counter"

FLOPS = {"$dff", "$dffe", "$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe", "$sdffce", "$dffsr",
         "$dffsre"}
DATA_PORTS = ("D", "EN", "SRST")
ASYNC_PORTS = ("ARST", "ALOAD", "AD", "SET", "CLR")


class CdcError(Exception):
    pass


def elaborate(sources, top, folder):
    """Yosys netlists of the design, one with its hierarchy and one flattened."""
    if not sources:
        raise CdcError("no SystemVerilog sources")
    kept = folder / "hierarchy.json"
    flat = folder / "flat.json"
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top} --keep-hierarchy; "
              f"write_json {kept}; flatten; opt_clean; write_json {flat}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not flat.is_file():
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise CdcError("yosys failed: " + " | ".join(tail))
    return json.loads(kept.read_text()), json.loads(flat.read_text())


def instance_types(kept, top):
    """Module of every instance path, from the module names that read_slang gives a kept hierarchy."""
    types = {}
    for name in kept.get("modules", {}):
        module, _, path = name.partition("$")
        if path.startswith(top + "."):
            types[path[len(top) + 1:]] = module
    return types


def flop_name(cell_name):
    """Hierarchical register name of a flop cell after flatten, as u_lor.u_sync_locked.meta."""
    name = cell_name.replace("$flatten", "").replace("\\", "")
    path, marker, register = name.rpartition("$driver$")
    if not marker:
        return name.lstrip("$.")
    return (path.rstrip(".") + "." + register).lstrip(".")


def analyse(kept, flat, top, clocks=CLOCKS, input_domains=INPUT_DOMAINS, coded_inputs=CODED_INPUTS,
            resets=RESETS):
    """Every crossing between domains with its verdict, as a list of dicts."""
    module = flat.get("modules", {}).get(top)
    if module is None:
        raise CdcError(f"no module {top} in the netlist")
    types = instance_types(kept, top)

    # net names and drivers, bit by bit
    bit_names = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                bit_names.setdefault(bit, []).append((name, index))
    drivers = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            for index, bit in enumerate(port["bits"]):
                drivers[bit] = ("input", name, index)
    flops = {}
    for name, cell in module["cells"].items():
        if cell["type"] in FLOPS:
            flops[name] = cell
            for index, bit in enumerate(cell["connections"]["Q"]):
                drivers[bit] = ("flop", name, index)
        else:
            for port, direction in cell.get("port_directions", {}).items():
                if direction == "output":
                    for bit in cell["connections"][port]:
                        drivers[bit] = ("cell", name, 0)

    # clock domain of each flop
    clock_bits = {}
    for net, domain in clocks.items():
        bits = module["netnames"].get(net, {}).get("bits")
        if not bits or len(bits) != 1:
            raise CdcError(f"clock net {net} not found as one bit")
        clock_bits[bits[0]] = domain
    domain_of = {}
    for name, cell in flops.items():
        bit = cell["connections"]["CLK"][0]
        if bit not in clock_bits:
            nets = ", ".join(net for net, _ in bit_names.get(bit, [])) or str(bit)
            raise CdcError(f"flop {flop_name(name)} runs on {nets}, which is none of the clock domains")
        domain_of[name] = clock_bits[bit]

    # sources of a bit through combinational logic: (kind, name, index, domain, direct)
    memo = {}

    def sources(bit, depth=0):
        if not isinstance(bit, int):
            return frozenset()
        if bit in memo:
            return memo[bit]
        if depth > 5000:
            raise CdcError("combinational path too deep, or a loop")
        kind, name, index = drivers.get(bit, ("none", "", 0))
        if kind == "flop":
            found = frozenset([("flop", name, index, domain_of[name])])
        elif kind == "input":
            domain = "reset" if name in resets else input_domains.get(name, ASYNC)
            found = frozenset([("input", name, index, domain)])
        elif kind == "cell":
            cell = module["cells"][name]
            found = frozenset()
            for port, direction in cell.get("port_directions", {}).items():
                if direction == "input":
                    for source_bit in cell["connections"][port]:
                        found |= sources(source_bit, depth + 1)
        else:
            found = frozenset()
        memo[bit] = found
        return found

    def direct(bit):
        kind, name, index = drivers.get(bit, ("none", "", 0))
        return (kind, name, index) if kind in ("flop", "input") else None

    # coded sources: Gray counters' registers, coded inputs, and same-domain copies of either
    def instance_of(name):
        path = flop_name(name).rpartition(".")[0]
        return path, types.get(path, "")

    coded = set()
    for name in flops:
        path, kind = instance_of(name)
        if kind.startswith(GRAY_MODULE) and flop_name(name).endswith(".gray"):
            coded.add(("flop", name))
    coded |= {("input", name) for name in coded_inputs}
    for name, cell in flops.items():
        feeds = [direct(bit) for bit in cell["connections"]["D"]]
        if all(feed and (feed[0], feed[1]) in coded and
               (feed[0] == "input" or domain_of[feed[1]] == domain_of[name]) for feed in feeds):
            coded.add(("flop", name))

    # loads of every bit, for the synchronisers' second stage
    loads = {}
    for name, cell in module["cells"].items():
        for port, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(port, "input" if cell["type"] in FLOPS and port != "Q" else "") \
                    == "input":
                for bit in bits:
                    if isinstance(bit, int):
                        loads.setdefault(bit, []).append((name, port))
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for bit in port["bits"]:
                if isinstance(bit, int):
                    loads.setdefault(bit, []).append((name, "output"))

    def label(source):
        kind, name, _, domain, *_ = source
        return (flop_name(name) if kind == "flop" else name), domain

    crossings = {}

    def record(source, target, domain, verdict, through):
        source_name, source_domain = label(source)
        key = (source_name, flop_name(target), verdict, through)
        entry = crossings.setdefault(key, {"source": source_name, "source_domain": source_domain,
                                           "target": flop_name(target), "target_domain": domain,
                                           "through": through, "verdict": verdict, "bits": 0})
        entry["bits"] += 1

    for name, cell in flops.items():
        domain = domain_of[name]
        path, kind = instance_of(name)
        register = flop_name(name).rpartition(".")[2]
        first_stage = kind.startswith(SYNC_MODULE) and register == "meta"
        width = len(cell["connections"]["D"])

        for port in DATA_PORTS:
            for bit in cell["connections"].get(port, []):
                for source in sources(bit):
                    source_domain = source[3]
                    if source_domain in (domain, "reset") or (source[0] == "input" and source_domain == domain):
                        continue
                    if not first_stage:
                        record(source, name, domain, "no synchroniser", "")
                        continue
                    feed = direct(bit)
                    if port != "D" or feed is None or (feed[0], feed[1]) != (source[0], source[1]):
                        record(source, name, domain, "logic before the synchroniser", path)
                    elif width > 1 and (source[0], source[1]) not in coded:
                        record(source, name, domain, "several bits without a Gray code", path)
                    else:
                        through = path + (" (Gray or Johnson code)" if width > 1 else "")
                        record(source, name, domain, "ok", through)

        # asynchronous set and reset
        for port in ASYNC_PORTS:
            for bit in cell["connections"].get(port, []):
                for source in sources(bit):
                    source_domain = source[3]
                    if source_domain in (domain, "reset"):
                        continue
                    if kind.startswith(RESET_SYNC_MODULE):
                        record(source, name, domain, "ok", path + " (reset synchroniser)")
                    else:
                        record(source, name, domain, "asynchronous control without a reset synchroniser", "")

    # a synchroniser's first stage feeds its second stage and nothing else
    for name, cell in flops.items():
        path, kind = instance_of(name)
        if not (kind.startswith(SYNC_MODULE) and flop_name(name).endswith(".meta")):
            continue
        for bit in cell["connections"]["Q"]:
            users = loads.get(bit, [])
            ok = len(users) == 1 and users[0][1] == "D" and users[0][0] in flops and \
                domain_of[users[0][0]] == domain_of[name]
            if not ok:
                crossings[(flop_name(name), "", "first stage used", path)] = {
                    "source": flop_name(name), "source_domain": domain_of[name], "target": "",
                    "target_domain": domain_of[name], "through": path,
                    "verdict": "first synchroniser stage with other loads", "bits": 1}
                break
    return sorted(crossings.values(), key=lambda entry: (entry["verdict"] != "ok", entry["target"], entry["source"]))


def report(crossings):
    """Printed table and the two counts: crossings, and those without a synchroniser or code."""
    if not crossings:
        raise CdcError("no crossing found, which the logic's own synchronisers rule out")
    misses = [entry for entry in crossings if entry["verdict"] != "ok"]
    for entry in crossings:
        mark = "ok  " if entry["verdict"] == "ok" else "MISS"
        detail = entry["through"] if entry["verdict"] == "ok" else entry["verdict"]
        print(f"  {mark} {entry['source']} ({entry['source_domain']}) -> {entry['target']} ({entry['target_domain']}),"
              f" {entry['bits']} bit{'s' if entry['bits'] != 1 else ''}, {detail}")
    return len(crossings), len(misses)


def check(folder, top="qpll_logic", clocks=CLOCKS, input_domains=INPUT_DOMAINS, coded_inputs=CODED_INPUTS):
    """Counts of a folder of SystemVerilog sources: (crossings, misses)."""
    sources = sorted(Path(folder).glob("*.sv"))
    with tempfile.TemporaryDirectory() as scratch:
        kept, flat = elaborate(sources, top, Path(scratch))
    return report(analyse(kept, flat, top, clocks, input_domains, coded_inputs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--logic", default=str(ROOT / "logic"), help="folder of the logic's sources")
    args = parser.parse_args()
    try:
        print(f"logic_cdc: elaborating {args.logic}", flush=True)
        count, misses = check(args.logic)
    except (CdcError, OSError, ValueError, KeyError) as error:
        print(f"logic_cdc: {error}", file=sys.stderr)
        return 1
    print(f"cdc_crossings = {count}")
    print(f"cdc_unsynchronised = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write a yosys-mapped netlist (write_json) as a SPICE subcircuit of kit standard cells.

Each cell instance is written with the pin order of its .subckt line in the kit's SPICE library
(looked up by pin name, never by position), followed by VDD VSS. The subcircuit's ports are the
module's ports in their declared order, then VDD VSS.

Usage: yosys_json_to_spice.py NETLIST.json KIT_CELLS.spice TOP OUT.spice
Fails (exit 1) on anything it cannot write exactly: an unknown cell, a missing pin, a constant
net (run hilomap first), or two ports on one net.
"""
import json
import re
import sys


def die(msg):
    sys.stderr.write("yosys_json_to_spice: " + msg + "\n")
    sys.exit(1)


def kit_pin_orders(path):
    orders = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if m:
                orders[m.group(1)] = m.group(2).split()
    return orders


def main():
    if len(sys.argv) != 5:
        die("usage: NETLIST.json KIT_CELLS.spice TOP OUT.spice")
    json_path, kit_path, top, out_path = sys.argv[1:]
    with open(json_path) as f:
        design = json.load(f)
    orders = kit_pin_orders(kit_path)
    if not orders:
        die("no .subckt found in " + kit_path)
    mod = design["modules"].get(top)
    if mod is None:
        die("module %s not in %s" % (top, json_path))

    # Net names: ports first, then named wires (public names), else n<bit>.
    names = {}
    ports = list(mod["ports"].items())
    for pname, p in ports:
        if len(p["bits"]) != 1:
            die("port %s is a bus; this netlister writes single-bit ports only" % pname)
        b = p["bits"][0]
        if isinstance(b, str):
            die("port %s is tied to a constant (%s)" % (pname, b))
        if b in names:
            die("ports %s and %s share one net" % (names[b], pname))
        names[b] = pname
    for wname, w in sorted(mod["netnames"].items()):
        if w.get("hide_name", 0):
            continue
        for i, b in enumerate(w["bits"]):
            if isinstance(b, str) or b in names:
                continue
            nm = wname if len(w["bits"]) == 1 else "%s_%d" % (wname, i)
            names[b] = re.sub(r"[^A-Za-z0-9_]", "_", nm.lstrip("\\"))

    def net(b):
        if isinstance(b, str):
            die("constant '%s' on a cell pin: run hilomap before writing" % b)
        return names.setdefault(b, "n%d" % b)

    lines = []
    counts = {}
    for cname, c in mod["cells"].items():
        ctype = c["type"]
        if ctype not in orders:
            die("cell %s (%s) is not in the kit's SPICE library" % (cname, ctype))
        pins = orders[ctype]
        conns = c["connections"]
        nodes = []
        for pin in pins:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            if pin not in conns:
                die("cell %s (%s): pin %s not connected" % (cname, ctype, pin))
            bits = conns[pin]
            if len(bits) != 1:
                die("cell %s (%s): pin %s is %d bits" % (cname, ctype, pin, len(bits)))
            nodes.append(net(bits[0]))
        extra = set(conns) - set(pins)
        if extra:
            die("cell %s (%s): pins %s are not in the kit subcircuit" % (cname, ctype, sorted(extra)))
        inst = "X" + re.sub(r"[^A-Za-z0-9_]", "_", cname.lstrip("\\$"))
        lines.append("%s %s %s" % (inst, " ".join(nodes), ctype))
        counts[ctype] = counts.get(ctype, 0) + 1

    port_list = " ".join(p for p, _ in ports) + " VDD VSS"
    with open(out_path, "w") as f:
        f.write("* %s: kit standard cells (sg13g2_stdcell) at transistor level.\n" % top)
        f.write("* Generated file, do not edit: yosys synthesis of rtl/%s.sv (scripts/synth_sar_ctrl.tcl, `make logic`)\n" % top)
        f.write("* written by scripts/yosys_json_to_spice.py with each cell's pin order from\n")
        f.write("* the kit's sg13g2_stdcell.spice. %d cells:" % len(lines))
        for k in sorted(counts):
            f.write(" %s %d," % (k, counts[k]))
        f.write("\n.subckt %s %s\n" % (top, port_list))
        for ln in lines:
            f.write(ln + "\n")
        f.write(".ends %s\n" % top)
    print("yosys_json_to_spice: %s: %d cells" % (out_path, len(lines)))


if __name__ == "__main__":
    main()

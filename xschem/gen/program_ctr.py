# program_ctr schematic writer

import pathlib
import sys

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""

DESCRIPTION = """program_ctr: 4-bit ripple counter v3..v0 that counts up from 2, and two TSPC flops
(lq, fbq) on the rising edge of pout through the counter's own clock buffer (pk). The
counter flops are TSPC toggles: bit 0 on pk, bit 1 on w0, bit 2 on w1, bit 3 on w2, where
wi = not vi (w1 from an inverter on v1). While load is high, a preset pair in each counter
flop (nmos on node b, pmos in series with the precharge) holds v = 2, so v = 2 + j in the
j-th cycle of a divider period, counted from 0 at the pout rise that ends the load cycle.
cov is high when v covers P (every bit set in P is set in v); counting up from 2, it first
rises at v = P for any P from 2 to 15. A ripple only clears bits until the carry sets the
top one, so cov never rises on a transient. load is registered:
load' = hold or (cov and not load), so it is high in cycle P - 1, the last of the period,
from one clock-to-output after pout rises; swallow_ctr samples it on the next pout rise.
fb = load registered once more: it rises at the pout edge that starts a divider period, one
edge per period. From any power-up state the counter reaches v = 15, which covers every P,
so it is in its sequence within 17 prescaler cycles. While hold is high, load stays high,
so the counter stays preset, swallow_ctr reloads on every pout rise, fb stays high and,
with S > 0, the pointer steps on every cycle (pout at f/3). After hold falls, a whole period
of N starts at the next pout rise, and the next fb rise ends it. The counter flops hold
their state on dynamic nodes for up to 15 pout cycles; pout runs at 200 MHz or more while
the divider runs."""

PORTS = [("ipin", "pout"), ("ipin", "p3"), ("ipin", "p2"), ("ipin", "p1"), ("ipin", "p0"),
         ("ipin", "hold"), ("opin", "load"), ("opin", "fb"), ("iopin", "vdd"), ("iopin", "vss")]

MODELS = {"p": "pfet_01v8", "n": "nfet_01v8", "nl": "nfet_01v8_lvt"}

SIZE_NOTE = {
    "tspc1p": "TSPC stage 1 pmos: sets node a while the clock is low",
    "tspc1n": "TSPC stage 1 nmos: half the pmos, node a only falls",
    "tspc2p": "TSPC stage 2 precharge pmos",
    "tspc2n": "TSPC stage 2 evaluate, two nmos in series",
    "tspc3p": "TSPC stage 3 pmos, output rise (1.26 on w0: bit 1 clock and cov)",
    "tspc3n": "TSPC stage 3 nmos, two in series",
    "presetp": "preset: opens the precharge while load is high",
    "presetn": "preset: holds node b low while load is high",
}


def tspc_toggle(name, clock, out, devices, stage3=0.84):
    """Ripple counter flop: toggles on each rise of its clock, held at out = 1 by load."""
    a, b = f"{name}a", f"{name}b"
    devices += [
        ("p", f"{name}x1", out, "vdd", 0.84, SIZE_NOTE["tspc1p"]),
        ("p", a, clock, f"{name}x1", 0.84, "TSPC stage 1 clocked pmos, same width as its pair"),
        ("n", a, out, "vss", 0.42, SIZE_NOTE["tspc1n"]),
        ("p", f"{name}x2", "load", "vdd", 1.0, SIZE_NOTE["presetp"] + ", wide for the two in series"),
        ("p", b, clock, f"{name}x2", 1.0, "TSPC stage 2 precharge pmos, wide for the two in series"),
        ("n", b, a, f"{name}x3", 0.84, SIZE_NOTE["tspc2n"]),
        ("n", f"{name}x3", clock, "vss", 0.84, SIZE_NOTE["tspc2n"]),
        ("n", b, "load", "vss", 0.42, SIZE_NOTE["presetn"] + ", minimum: no fight"),
        ("p", out, b, "vdd", stage3, SIZE_NOTE["tspc3p"]),
        ("n", out, clock, f"{name}x4", stage3, SIZE_NOTE["tspc3n"]),
        ("n", f"{name}x4", b, "vss", stage3, SIZE_NOTE["tspc3n"]),
    ]


def tspc_stages_23(name, out, devices, stage3=0.84):
    """Stages 2 and 3 of a pk flop whose stage 1 drives node a."""
    a, b = f"{name}a", f"{name}b"
    devices += [
        ("p", b, "pk", "vdd", 0.84, SIZE_NOTE["tspc2p"]),
        ("n", b, a, f"{name}x2", 0.84, SIZE_NOTE["tspc2n"]),
        ("n", f"{name}x2", "pk", "vss", 0.84, SIZE_NOTE["tspc2n"]),
        ("p", out, b, "vdd", stage3, SIZE_NOTE["tspc3p"]),
        ("n", out, "pk", f"{name}x3", stage3, SIZE_NOTE["tspc3n"]),
        ("n", f"{name}x3", b, "vss", stage3, SIZE_NOTE["tspc3n"]),
    ]


def inverter(out, inp, wp, wn, note, devices):
    devices += [("p", out, inp, "vdd", wp, note), ("n", out, inp, "vss", wn, note)]


def build():
    devices = []

    # Clock buffer
    inverter("pkb", "pout", 1.28, 0.64, "counter clock buffer, first stage: pout load as before", devices)
    devices += [
        ("p", "pk", "pkb", "vdd", 2.0, "counter clock driver: 12 TSPC clock gates"),
        ("nl", "pk", "pkb", "vss", 1.0, "counter clock driver, lvt nmos: fast pk fall, the precharge edge"),
    ]

    # Ripple counter
    tspc_toggle("f0", "pk", "w0", devices, stage3=1.26)
    tspc_toggle("f1", "w0", "v1", devices)
    inverter("w1", "v1", 1.26, 0.64, "bit 1 complement: clock of bit 2 and cov input", devices)
    tspc_toggle("f2", "w1", "w2", devices)
    tspc_toggle("f3", "w2", "w3", devices)

    # Cover detect
    for bit in range(4):
        devices += [
            ("n", "cov", f"w{bit}", f"cn{bit}", 0.84, "cov pull-down, counter bit next to the output"),
            ("n", f"cn{bit}", f"p{bit}", "vss", 0.84, "cov pull-down, static P bit"),
        ]
    chain = ["vdd", "cp0", "cp1", "cp2", "cov"]
    for bit in range(4):
        for gate in (f"p{bit}", f"w{bit}"):
            devices.append(("p", chain[bit + 1], gate, chain[bit], 1.68,
                            "cov pull-up: four pairs in series, 4x minimum"))
    inverter("covb", "cov", 0.84, 0.42, "cov complement for the load flop", devices)
    inverter("holdb", "hold", 0.84, 0.42, "hold complement, static", devices)

    # Load flop
    devices += [
        ("p", "ldp", "holdb", "vdd", 1.26, "load flop stage 1: hold sets node a"),
        ("p", "ldm", "lq", "vdd", 1.26, "load flop stage 1: not load and cov, three pmos in series"),
        ("p", "ldp", "covb", "ldm", 1.26, "load flop stage 1: not load and cov, three pmos in series"),
        ("p", "lda", "pk", "ldp", 1.26, "load flop stage 1 clocked pmos, same width as its pair"),
        ("n", "lda", "lq", "ldn", 0.84, "load flop stage 1 nmos, in series with holdb"),
        ("n", "lda", "covb", "ldn", 0.84, "load flop stage 1 nmos, in series with holdb"),
        ("n", "ldn", "holdb", "vss", 0.84, "load flop stage 1 nmos: hold blocks the pull-down"),
    ]
    tspc_stages_23("ld", "lq", devices)
    inverter("lqb", "lq", 1.68, 0.84, "load buffer, first stage: fb flop and the load driver", devices)
    inverter("load", "lqb", 2.0, 1.0, "load driver: swallow_ctr, the presets and the load flop", devices)

    # fb flop
    devices += [
        ("p", "fqx1", "lqb", "vdd", 0.84, SIZE_NOTE["tspc1p"]),
        ("p", "fqa", "pk", "fqx1", 0.84, "TSPC stage 1 clocked pmos, same width as its pair"),
        ("n", "fqa", "lqb", "vss", 0.42, SIZE_NOTE["tspc1n"]),
    ]
    tspc_stages_23("fq", "fbq", devices)
    inverter("fbn", "fbq", 0.84, 0.42, "fb buffer, first stage", devices)
    inverter("fb", "fbn", 1.68, 0.84, "fb driver: the PFD input", devices)
    return devices


def device_lines(index, kind, drain, gate, source, width, note, x, y):
    model = MODELS[kind]
    body = "vdd" if kind == "p" else "vss"
    label = index * 4
    return [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name=M{index} L=0.15 W={width} nf=1 mult=1 "
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
        f"model={model} spiceprefix=X}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y - 30} 0 0 {{name=l{label - 3} lab={drain}}}",
        f"C {{devices/lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{label - 2} lab={gate}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y + 30} 0 0 {{name=l{label - 1} lab={source}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y} 0 0 {{name=l{label} lab={body}}}",
        f"T {{{note}}} {x + 60} {y - 10} 0 0 0.15 0.15 {{}}",
    ]


def main():
    devices = build()
    lines = [HEADER.rstrip("\n")]
    lines.append(f"T {{{DESCRIPTION}}} 0 -520 0 0 0.3 0.3 {{}}")
    lines.append("T {Written by xschem/gen/program_ctr.py: edit the script, not this file.} "
                 "0 -560 0 0 0.2 0.2 {}")
    for number, (kind, net) in enumerate(PORTS, start=1):
        lines.append(f"C {{devices/{kind}.sym}} 0 {-100 + 30 * (number - 1)} 0 0 "
                     f"{{name=p{number} lab={net}}}")

    # Place devices six to a row
    for index, (kind, drain, gate, source, width, note) in enumerate(devices, start=1):
        column, row = (index - 1) % 6, (index - 1) // 6
        lines += device_lines(index, kind, drain, gate, source, width, note,
                              200 + 500 * column, 200 * row)

    # Count terminals for the wire loads
    terminals = {}
    for kind, drain, gate, source, width, note in devices:
        for net in (drain, gate, source):
            if net not in ("vdd", "vss"):
                terminals[net] = terminals.get(net, 0) + 1
    rows = (len(devices) + 5) // 6
    label = len(devices) * 4
    for index, net in enumerate(sorted(terminals)):
        x, y = 200 + 250 * (index % 10), 200 * rows + 400 + 400 * (index // 10)
        count = terminals[net]
        lines += [
            f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cw_{net} value={max(count, 2)}f m=1}}",
            f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{label + 2 * index + 1} lab={net}}}",
            f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{label + 2 * index + 2} lab=vss}}",
            f"T {{wire load: {count} terminals}} {x + 20} {y + 40} 0 0 0.12 0.12 {{}}",
        ]

    target = pathlib.Path(__file__).resolve().parents[1] / "program_ctr.sch"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}: {len(devices)} devices, {len(terminals)} wire loads", file=sys.stderr)


if __name__ == "__main__":
    main()

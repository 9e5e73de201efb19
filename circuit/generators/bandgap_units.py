"""Types out the rows of npn unit instances in circuit/bandgap.sch, which is otherwise drawn by hand.

The kit spreads each npn13G2 instance by 10% of its area whatever its Nx, so the core's matching comes from the
number of instances, and the ratio from Q2's emitters."""

import sys

# name, collector, base, emitters, count, first x, row y, note
UNITS = [("Q2", "nq2", "nq2", 10, 12, 0, 250, "unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe"),
         ("Q1", "na", "na", 1, 4, 0, 500, "unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx"),
         ("Q3", "sense", "na", 1, 8, 480, 500, "unit of Q3, 8 instances: its spread moves the PTAT share")]
LETTERS = "ABCDEFGHIJKLMNOP"
PITCH = 120
TIE_X = 1500

# the rows own every wire inside this box, and no other
LEFT, TOP, RIGHT, BOTTOM = -20, 170, TIE_X, 580


def wire(x1, y1, x2, y2, net):
    (x1, y1), (x2, y2) = sorted([(x1, y1), (x2, y2)])
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def rows():
    lines = []
    spans = {}
    for name, collector, base, emitters, count, first, y, note in UNITS:
        for index in range(count):
            x = first + PITCH * index
            lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name}{LETTERS[index]} "
                         f"model=\"npn13G2 selft=0\" spiceprefix=X Nx={emitters}}}")
            lines.append(f"T {{{note}}} {x - 10} {y + 85 if index % 2 else y + 100} 0 0 0.1 0.1 {{}}")
            # diode rows tie the collector to the base bus, Q3 takes its collectors to a bus above it
            bus = y - 50
            lines.append(wire(x - 20, y, x - 20, bus, base))
            lines.append(wire(x + 20, y - 30, x + 20, bus if collector == base else bus - 30, collector))
            lines.append(wire(x + 20, y + 30, x + 20, y + 70, "vss"))
            lines.append(wire(x + 20, y, x + 40, y, "vss"))
            lines.append(wire(x + 40, y, x + 40, y + 70, "vss"))
            if collector == base:
                spans.setdefault((bus, base), []).extend([x - 20, x + 20])
            else:
                spans.setdefault((bus, base), []).append(x - 20)
                spans.setdefault((bus - 30, collector), []).append(x + 20)
            spans.setdefault((y + 70, "vss"), []).extend([x + 20, x + 40, TIE_X])
    for (y, net), xs in spans.items():
        xs = sorted(set(xs))
        lines.extend(wire(a, y, b, y, net) for a, b in zip(xs, xs[1:]))
    vss = sorted(y for y, net in spans if net == "vss")
    lines.extend(wire(TIE_X, a, TIE_X, b, "vss") for a, b in zip(vss, vss[1:]))
    return lines


def generated(line):
    if line.startswith("C {sg13g2_pr/npn13G2.sym}") or line.startswith("T {unit of Q"):
        return True
    if line.startswith("N "):
        x1, y1, x2, y2 = (int(field) for field in line.split()[1:5])
        return all(LEFT <= x <= RIGHT for x in (x1, x2)) and all(TOP <= y <= BOTTOM for y in (y1, y2))
    return False


def rewrite(text):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if generated(line)), len(lines))
    kept = [line for line in lines if not generated(line)]
    return "\n".join(kept[:start] + rows() + kept[start:]) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "circuit/bandgap.sch"
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(rewrite(text))

"""Types out the rows of npn unit instances in circuit/bandgap.sch, which is otherwise hand-written.

The kit spreads each npn13G2 instance by 10% of its area whatever its Nx, so the core's matching comes from the
number of instances, and the ratio from Q2's emitters."""

import re
import sys

UNITS = [("Q1", "na", "na", 1, 4, -500, "unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx"),
         ("Q2", "nq2", "nq2", 10, 12, -800, "unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe"),
         ("Q3", "sense", "na", 1, 8, -1100, "unit of Q3, 8 instances: its spread moves the PTAT share")]
LETTERS = "ABCDEFGHIJKLMNOP"


def rewrite(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if "name=Q1A " in line)
    kept = [line for line in lines[start:] if not (line.startswith("C {sg13g2_pr/npn13G2.sym}")
                                                   or re.search(r"name=p\d{4} ", line)
                                                   or line.startswith("T {unit of Q"))]
    rows, pin = [], 4000
    for name, collector, base, emitters, count, y, reason in UNITS:
        for index in range(count):
            x = 2000 + 200 * index
            rows.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name}{LETTERS[index]} "
                        f"model=\"npn13G2 selft=0\" spiceprefix=X Nx={emitters}}}")
            for dx, dy, net in ((20, -30, collector), (-20, 0, base), (20, 30, "vss"), (20, 0, "vss")):
                pin += 1
                rows.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=p{pin} lab={net}}}")
            rows.append(f"T {{{reason}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines[:start] + rows + kept) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "circuit/bandgap.sch"
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(rewrite(text))

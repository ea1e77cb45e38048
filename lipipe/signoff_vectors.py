"""Vectors for the logic check of the DOE gates, printed as [[cell]] entries for signoff/lipipe.toml.

Each input value is set while the gate precharges, and the clocks then step through the start of
evaluation (CLK=1 CLKD=0), evaluation (CLK=1 CLKD=1), hold (CLK=0 CLKD=1) and precharge (CLK=0 CLKD=0).
Tying CLK to CLKD with `legal` would never reach the hold phase.
"""

from lipipe.verilog import DOE_GATES, doe_inputs

CLOCKS = ("CLK", "CLKD")
CYCLE = ("CLK=1", "CLKD=1", "CLK=0", "CLKD=0")

# Inputs may change at will while CLK is low, because the footer then cuts NOD off from the
# pull-down network. CLKD only delays the precharge, so it stays out of the expression.
PRECHARGE = "!CLK"


def doe_vectors(inputs):
    """One precharge vector with the inputs, then CYCLE, for every input value with A as the top bit."""
    inputs = list(inputs)
    if not inputs:
        raise ValueError("a DOE gate needs at least one input")
    if len(set(inputs)) != len(inputs) or set(inputs) & set(CLOCKS):
        raise ValueError(f"inputs {inputs} repeat a name or take a clock's")

    vectors = []
    for value in range(2 ** len(inputs)):
        levels = format(value, f"0{len(inputs)}b")
        vectors.append(" ".join(f"{name}={level}" for name, level in zip(inputs, levels)))
        vectors.extend(CYCLE)
    return vectors


def cell_entry(name, inputs):
    """TOML text of one [[cell]] entry, one input value a line."""
    vectors = doe_vectors(inputs)
    step = 1 + len(CYCLE)
    lines = ["[[cell]]", f'name = "{name}"', f'precharge = "{PRECHARGE}"', "vectors = ["]
    for start in range(0, len(vectors), step):
        lines.append("    " + ", ".join(f'"{vector}"' for vector in vectors[start:start + step]) + ",")
    lines.append("]")
    return "\n".join(lines) + "\n"


def entries():
    head = ("# DOE gates, written by python -m lipipe.signoff_vectors and compared with it by a test.\n"
            "# precharge is !CLK because the inputs may change at will while the footer is off.\n")
    return head + "\n".join(cell_entry(name, doe_inputs(count)) for name, count in DOE_GATES.items())


if __name__ == "__main__":
    print(entries(), end="")

"""Run a channel deck from its settled operating point.

    python3 benches/settled.py DECK

Newton iteration diverges on the filter from ngspice's default start, and ngspice's transient
for the operating point (optran) stops at the input servo with steps above 1 us, so a point
settled over 25 ms took 25000 steps. Here the operating point comes in passes:

1. A plain transient of 45 ms, with steps up to 5 us, from ngspice's default start, with no
   tone (tone_amp = 0), so that the states settle to rest as they do in the channel; they
   need about 42 ms at ss_cold.
2. Its last point becomes the nodesets of an operating point by Newton iteration alone.
3. Where that converges (at tt and ss_cold), the deck's own control section runs with the same
   nodesets, so each of its analyses starts from the same point, which the deck judges. Where
   it does not (at ff_hot in the runs so far), or where the settling transient stops, the
   deck runs as the benches did before: from a transient of 25 ms in 1 us steps from zero
   (optran), with no nodesets.

The deck is a plain ngspice deck of benches/. Every pass includes the corner's header and
netlist that sign-off gives, and the corner's parameters follow the deck, as in sign-off's own
deck runs. The last pass's output is printed, so that its figures are read.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = "5u"
SETTLE = "45m"
FALLBACK = "optran 0 0 0 1u 25m 0"
NEWTON_FAILED = re.compile(r"Transient op started|operating point failed|\bnan\b", re.I)
ERRORS = re.compile(r"^Error|timestep too small|simulation\(s\) aborted", re.M | re.I)


def deck_parts(path):
    """Title, circuit and control section of a deck, with $ROOT resolved."""
    text = open(path).read().replace("$ROOT", ROOT)
    title, body = text.split("\n", 1)
    circuit, control = body.split(".control", 1)
    control = control.split(".endc", 1)[0]
    return title, circuit, control


def corner_parameters():
    """The header's .param lines, which must follow the deck's own defaults."""
    return [line for line in open(os.environ["SIGNOFF_HEADER"]).read().splitlines()
            if line.lower().startswith(".param")]


def run(name, text, stop=True):
    """Run one pass in the run folder and return its output; stop on any ngspice error if asked."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    # the deck's own includes name $ROOT, which ngspice reads from the environment
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=ROOT))
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if stop and (result.returncode != 0 or ERRORS.search(output)):
        lines = [line for line in output.splitlines() if ERRORS.search(line)]
        print(f"settled: {name} failed: {lines[0] if lines else 'ngspice exited with ' + str(result.returncode)}")
        sys.exit(1)
    return output


def ic_to_nodeset(folder, name):
    """The transient's last point, written by wrnodev as .ic lines, as .nodeset lines; false if none."""
    path = os.path.join(folder, name)
    lines = open(path).read().splitlines() if os.path.exists(path) else []
    nodesets = [".nodeset" + line[len(".ic"):] for line in lines if line.startswith(".ic ")]
    with open(os.path.join(folder, "settle.nodeset"), "w") as handle:
        handle.write("* last point of the settling transient\n" + "\n".join(nodesets) + "\n")
    return bool(nodesets)


def newton_converges(head, rest):
    """Newton iteration alone from the nodesets: no gmin or source stepping, and a transient op of
    one step, whose start note tells that Newton iteration failed."""
    probe = run("newton", f"{head}\n.include settle.nodeset\n.control\nset num_threads=1\n"
                          f"optran 1 0 0 1u 1u 0\nop\n.endc\n{rest}", stop=False)
    return not NEWTON_FAILED.search(probe)


def main():
    deck = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    title, circuit, control = deck_parts(os.path.join(ROOT, deck))
    head = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{circuit}")
    tail = "\n".join(corner_parameters()) + "\n.end\n"
    rest = "\n".join(corner_parameters()) + "\n.param tone_amp=0\n.end\n"

    settle = run("settle", f"{head}\n.control\nset num_threads=1\nsave v(iin)\n"
                           f"tran {STEP} {SETTLE} 0 {STEP}\nwrnodev settle.ic\n.endc\n{rest}", stop=False)
    settled = not ERRORS.search(settle) and ic_to_nodeset(folder, "settle.ic")
    if settled and newton_converges(head, rest):
        output = run("point", f"{head}\n.include settle.nodeset\n.control{control}.endc\n{tail}")
    else:
        print("settled: the settling transient or Newton iteration from its last point failed, so "
              "the point comes from a 25 ms transient in 1 us steps", flush=True)
        output = run("point", f"{head}\n.control\n{FALLBACK}{control}.endc\n{tail}")
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

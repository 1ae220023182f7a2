"""Run a channel deck from its stored rest point.

    python3 benches/settled.py DECK POINT FALLBACK
    SETTLED_WRITE=1 python3 benches/settled.py DECK POINT FALLBACK    (make points)

Newton iteration diverges on the filter from ngspice's default start, and ngspice's transient
for the operating point (optran) stops at the input servo with steps above 1 us, so a point
settled over 25 ms takes 25000 steps of the whole channel, and a deck repeats it for each
analysis. Here every analysis of the deck starts from the same stored point instead:

1. benches/points/POINT_CORNER.nodeset holds a rest point of the deck's circuit at the corner
   (the nominal corner's for its mismatch samples). It is written by `make points`.
2. Newton iteration alone runs from it, as nodesets. Where that converges, the deck's own
   control section runs with the same nodesets, so each of its analyses starts there; the deck
   judges the point that it gets.
3. Where there is no stored point for the corner, or Newton iteration does not converge from
   it, the deck runs as the benches did before: FALLBACK (an optran line) starts its control.

With SETTLED_WRITE=1 the run makes the point and stops: a plain transient of 45 ms with steps up
to 5 us from ngspice's default start and no tone (tone_amp = 0), Newton iteration alone from its
last point, and that solution written as point.nodeset in the run folder, which `make points`
stores. The states need about 42 ms to settle at ss_cold. A stored point names the digest of
the netlist and includes that it was made from; a run from other files says so.

The deck is a plain ngspice deck of benches/. Every pass includes the corner's header and
netlist that sign-off gives, and the corner's parameters follow the deck, as in sign-off's own
deck runs. The last pass's output is printed, so that its figures are read.
"""

import hashlib
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = "5u"
SETTLE = "45m"
NEWTON_FAILED = re.compile(r"Transient op started|operating point failed|\bnan\b", re.I)
ERRORS = re.compile(r"^Error|timestep too small|simulation\(s\) aborted", re.M | re.I)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.M | re.I)


def deck_parts(path):
    """Title, circuit and control section of a deck, with $ROOT resolved."""
    text = open(path).read().replace("$ROOT", ROOT)
    title, body = text.split("\n", 1)
    circuit, control = body.split(".control", 1)
    control = control.split(".endc", 1)[0]
    return title, circuit, control


def digest(deck):
    """Digest of the netlist that sign-off gives and of the project files that the deck includes."""
    seen, queue = [], [deck]
    while queue:
        name = queue.pop(0)
        if name not in seen:
            seen.append(name)
            queue += INCLUDE.findall(open(os.path.join(ROOT, name)).read())
    # the deck's own text is left out, because its control section does not change the point,
    # and so are comment lines, among them the netlist's first line, which names the bench
    texts = [open(os.environ["SIGNOFF_NETLIST"]).read()]
    texts += [open(os.path.join(ROOT, name)).read() for name in seen[1:]]
    lines = [line for text in texts for line in text.splitlines() if not line.startswith("*")]
    return hashlib.sha1("\n".join(lines).encode()).hexdigest()[:12]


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


def ic_to_nodeset(source, target, comment):
    """Node voltages written by wrnodev as .ic lines, as .nodeset lines; false if none."""
    lines = open(source).read().splitlines() if os.path.exists(source) else []
    nodesets = [".nodeset" + line[len(".ic"):] for line in lines if line.startswith(".ic ")]
    with open(target, "w") as handle:
        handle.write(comment + "\n".join(nodesets) + "\n")
    return bool(nodesets)


def newton_converges(head, rest, nodesets, write=False):
    """Newton iteration alone from the nodesets: no gmin or source stepping, and a transient op of
    one step, whose start note tells that Newton iteration failed. Writes the solution if asked."""
    keep = "wrnodev newton.ic\n" if write else ""
    probe = run("newton", f"{head}\n.include {nodesets}\n.control\nset num_threads=1\n"
                          f"optran 1 0 0 1u 1u 0\nop\n{keep}.endc\n{rest}", stop=False)
    return not NEWTON_FAILED.search(probe)


def write_point(head, rest, folder, deck, point, corner):
    """Settle from ngspice's default start, and keep the Newton solution from its last point."""
    settle = run("settle", f"{head}\n.control\nset num_threads=1\nsave v(iin)\n"
                           f"tran {STEP} {SETTLE} 0 {STEP}\nwrnodev settle.ic\n.endc\n{rest}", stop=False)
    settled = not ERRORS.search(settle) and ic_to_nodeset(
        os.path.join(folder, "settle.ic"), os.path.join(folder, "settle.nodeset"),
        "* last point of the settling transient\n")
    if not (settled and newton_converges(head, rest, "settle.nodeset", write=True)):
        print(f"settled: no point for {point} at {corner}: the settling transient or Newton "
              "iteration from its last point failed", flush=True)
        return False
    return ic_to_nodeset(
        os.path.join(folder, "newton.ic"), os.path.join(folder, "point.nodeset"),
        f"* Generated by `make points` (benches/settled.py with SETTLED_WRITE=1): the rest point of\n"
        f"* {deck} at {corner}, Newton iteration from the last point of a {SETTLE} transient.\n"
        f"* digest {digest(deck)}\n")


def main():
    deck, point, fallback = sys.argv[1:4]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ["SIGNOFF_CORNER"]
    title, circuit, control = deck_parts(os.path.join(ROOT, deck))
    head = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{circuit}")
    tail = "\n".join(corner_parameters()) + "\n.end\n"
    rest = "\n".join(corner_parameters()) + "\n.param tone_amp=0\n.end\n"

    if os.environ.get("SETTLED_WRITE") == "1":
        # only the point is wanted; the deck's figures come from the runs that use it
        return 0 if write_point(head, rest, folder, deck, point, corner) else 1

    stored = os.path.join(ROOT, "benches", "points", f"{point}_{corner}.nodeset")
    if not os.path.exists(stored):
        print(f"settled: no stored point {point} at {corner}", flush=True)
        stored = None
    elif f"* digest {digest(deck)}" not in open(stored).read():
        print(f"settled: the stored point {point} at {corner} was made from another netlist or "
              "includes; it is only a start for Newton iteration", flush=True)

    if stored and newton_converges(head, rest, stored):
        output = run("point", f"{head}\n.include {stored}\n.control{control}.endc\n{tail}")
    else:
        if stored:
            print(f"settled: Newton iteration from the stored point {point} at {corner} failed", flush=True)
        print(f"settled: the point comes from the deck's fallback: {fallback}", flush=True)
        output = run("point", f"{head}\n.control\n{fallback}{control}.endc\n{tail}")
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

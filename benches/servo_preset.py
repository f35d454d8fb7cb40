"""Runs benches/servo_preset.sp on the servo netlist given by signoff, with the preset loop cut open."""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("servo_preset.sp")


def lines_of(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cut_open(netlist):
    """crovane_servo as crovane_servo_open, with the replica follower's gate moved off preset to a port of its own."""
    out, inside, cut = [], False, 0
    for line in lines_of(netlist):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "crovane_servo"
            if inside:
                line = " ".join([".subckt", "crovane_servo_open", *words[2:], "preset", "preset_gate"])
        elif inside and words and words[0].lower() == ".ends":
            inside = False
            line = ".ends crovane_servo_open"
        elif inside and words and words[0][0] in "xXmM" and len(words) > 5 and "sg13_hv_nmos" in (word.lower() for word in words):
            # the replica follower is the NMOS from VDD to replica_gate with its gate on preset;
            # an extracted netlist may give its drain and source either way round
            if words[2].lower() == "preset" and {words[1].lower(), words[3].lower()} == {"vdd", "replica_gate"}:
                words[2] = "preset_gate"
                line = " ".join(words)
                cut += 1
        out.append(line)
    if cut != 1:
        sys.exit(f"servo_preset: found {cut} replica followers (gate preset, from VDD to replica_gate), expected one")
    return "\n".join(out) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "servo_open.spice").write_text(cut_open(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    title, body = DECK.read_text().split("\n", 1)
    deck = folder / "servo_preset_run.sp"
    deck.write_text(f'{title}\n.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "servo_open.spice"\n{body}')
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    sys.stdout.write(done.stdout + done.stderr)
    log = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", log):
        sys.exit(f"servo_preset: ngspice failed, see {deck}")
    # a transient fallback leaves an operating point that the loop gain can't be trusted at
    if "Transient op started" in log:
        sys.exit("servo_preset: the operating point converged only through a transient start")


if __name__ == "__main__":
    main()

"""Block runs of the model bench: plain ngspice decks of single leaves, run in batch at the
corner that signoff set, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

A deck under benches/ is the bench circuit and its .control block; here it is put behind
the corner's header and the listed cells' netlist, with any '.include cells/...' of the
project expanded in place (the cells' own includes too), and run as one ngspice batch
process in the run folder. Nothing here judges a figure: a run that reports an error, or
does not reach its own last echo line, ends the bench.
"""
import os
import re
import subprocess

from .spice import SpiceError, read_text

_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b.*$|simulation aborted|timestep too small|"
                    r"could not find|unknown subckt|no such vector")
_INCLUDE = re.compile(r"(?im)^\s*\.include\s+(cells/\S+)\s*$")


def expand(text, root, depth=0):
    """The text with every '.include cells/...' line replaced by that file's text."""
    if depth > 4:
        raise SpiceError("include depth: cells/ include themselves")

    def one(m):
        return expand(read_text(os.path.join(root, m.group(1))), root, depth + 1)
    return _INCLUDE.sub(one, text)


def run_deck(env, name, deck_path, done_mark, timeout=1800):
    """Run benches/NAME.sp behind the corner's header and netlist in env['dir'].

    done_mark: the text of the deck's last echo; its absence means the run did not end
    where the deck ends. Returns the log text."""
    root = env["root"]
    if not done_mark:
        raise SpiceError(f"{name}: no end mark given for {deck_path}")
    body = expand(read_text(os.path.join(root, deck_path)), root)
    # the deck's first line is its title (a plain deck's title need not start with '*'); here
    # the header comes first, so it becomes a comment; $ROOT as signoff gives it to a deck
    lines = body.split("\n", 1)
    body = "* " + lines[0] + ("\n" + lines[1] if len(lines) > 1 else "")
    body = body.replace("$ROOT", root)
    deck = "\n".join([f"* {name}: block run of bench model",
                      read_text(env["header"]), read_text(env["netlist"]), body, ""])
    path = os.path.join(env["dir"], f"{name}.sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(deck)
    log = os.path.join(env["dir"], f"{name}.log")
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=env["dir"],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"{name}: ngspice did not end within {timeout} s") from err
    text = (read_text(log) if os.path.isfile(log) else "") + proc.stdout
    m = _ERROR.search(text)
    if m:
        raise SpiceError(f"{name}: ngspice: {m.group(0).strip()}")
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {proc.returncode}")
    if done_mark not in text:
        raise SpiceError(f"{name}: the run did not reach '{done_mark}'")
    return text

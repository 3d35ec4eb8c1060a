"""One ngspice session driven from Python through its pipe mode.

Command benches (whole, inl, wakeup, trim) run one transient in one session: stop at a
planned time, read held values, alter the bench sources, resume. Nothing here judges a
figure; it only runs the circuit and returns numbers, and any error ends the run.
"""
import os
import re
import shutil
import subprocess

# a 'singular matrix' warning during the first operating point is recovered by gmin
# stepping and is not an error; the lines below end a run
_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|simulation aborted|timestep too small|"
                    r"could not find|unknown subckt")


# A d_cosim model whose built file did not open: ngspice-45 lowercases the text of a .model
# line, quoted strings in sim_args too (only a code model's file= input keeps its case), so
# an absolute path through a folder named with a capital names a file that is not there.
# Icarus then prints "PATH: Unable to open input file", d_cosim warns of 0 ports
# ("mismatched XSPICE/co-simulator input counts: 3/0") and its outputs stay at 0: the run
# goes on without a sequencer. Either line ends the run at the command that printed it.
# Icarus inside ngspice (ivlng) can also deadlock on that failure, both threads waiting on
# each other with no output, so check_cosim() makes sure before ngspice starts that every
# file a d_cosim model names is there under a name that ngspice leaves as it is.
_COSIM_FAILED = re.compile(r"(?i)unable to open input file|mismatched xspice/co-simulator")


_COSIM_MODEL = re.compile(r"(?im)^\s*\.model\s+(\S+)\s+d_cosim\b.*?sim_args\s*=\s*\[([^\]]*)\]")


class SpiceError(RuntimeError):
    """ngspice reported an error, ended, or printed what could not be read."""


def check_cosim(netlist, run_dir):
    """Every d_cosim model in the netlist file names, as its first sim_args entry, a file
    that is in the run folder under a lower-case relative name; returns {model: file}."""
    with open(netlist, encoding="utf-8") as f:
        found = _COSIM_MODEL.findall(f.read())
    if not found:
        raise SpiceError(f"{netlist}: no d_cosim model with sim_args")
    out = {}
    for model, args in found:
        first = args.split(",")[0].strip().strip('"')
        if not re.fullmatch(r"[a-z0-9_.-]+", first):
            raise SpiceError(f"{netlist}: model {model} names {first!r}: not a lower-case name "
                             "relative to the run folder (ngspice lowercases .model lines)")
        if not os.path.isfile(os.path.join(run_dir, first)):
            raise SpiceError(f"{netlist}: model {model} names {first}, which is missing "
                             f"from the run folder {run_dir}")
        out[model] = first
    return out


def place_cosim(built, run_dir):
    """Copy a d_cosim file (Icarus .vvp) into the run folder under its own lower-case base
    name and return that name: a deck's .model line names it relative to ngspice's working
    folder, the run folder, so no capital of the project's path reaches ngspice's parser."""
    name = os.path.basename(built)
    if not re.fullmatch(r"[a-z0-9_.-]+", name):
        raise SpiceError(f"{name}: a d_cosim file needs a lower-case name (ngspice lowercases it)")
    if not os.path.isfile(built):
        raise SpiceError(f"{built} is missing: build it first (make rtl)")
    shutil.copyfile(built, os.path.join(run_dir, name))
    return name


def environment():
    """The corner that signoff set for this run (SIGNOFF_* variables)."""
    env = os.environ
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [k for k in need if not env.get(k)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    out = {k[len("SIGNOFF_"):].lower(): v for k, v in env.items() if k.startswith("SIGNOFF_")}
    out["vdd"] = float(out["vdd"])
    out["vddd"] = float(out.get("vddd") or out["vdd"])
    out["root"] = os.getcwd()
    return out


def read_text(path):
    with open(path, encoding="utf-8") as f:
        return f.read()


class Session:
    """ngspice -p on one deck; cmd() returns what ngspice printed for one command."""

    def __init__(self, deck_path, cwd, log_path):
        self.log = open(log_path, "w", encoding="utf-8")
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck_path], cwd=cwd,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.count = 0
        self.cmd("echo session-start", check=False)
        self.cmd("set num_threads=1")

    def cmd(self, text, check=True):
        self.count += 1
        mark = f"IMPROX-MARK-{self.count}"
        self.log.write(f">>> {text}\n")
        try:
            self.proc.stdin.write(f"{text}\necho {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as err:
            raise SpiceError(f"ngspice ended before '{text}'") from err
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.flush()
                raise SpiceError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == mark:
                break
            if not re.match(r"^ngspice \d+ -> ", line):   # the prompt echoes each command
                lines.append(line)
        self.log.flush()
        out = "".join(lines)
        for line in lines:             # checked even where a command may fail (check=False)
            if _COSIM_FAILED.search(line):
                raise SpiceError(f"a d_cosim model did not load, so the sequencer does not run: "
                                 f"{line.strip()} (after '{text}')")
        if check:
            for line in lines:
                body = line.strip()
                if _ERROR.search(body):
                    raise SpiceError(f"ngspice: {body} (after '{text}')")
        return out

    def value(self, expr):
        """The number that 'print EXPR' gives (a scalar or the last point of a vector)."""
        out = self.cmd(f"print {expr}")
        m = re.search(r"=\s*([-+0-9.eE]+)\s*$", out.strip().splitlines()[-1] if out.strip() else "")
        if not m:
            raise SpiceError(f"could not read 'print {expr}': {out.strip()[-200:]!r}")
        return float(m.group(1))

    def last(self, vector):
        return self.value(f"{vector}[length({vector})-1]")

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        try:
            self.proc.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.proc.kill()
        self.log.close()

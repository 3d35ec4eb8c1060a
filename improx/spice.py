"""One ngspice session driven from Python through its pipe mode.

Command benches (whole, inl, wakeup, trim) run one transient in one session: stop at a
planned time, read held values, alter the bench sources, resume. Nothing here judges a
figure; it only runs the circuit and returns numbers, and any error ends the run.
"""
import os
import re
import subprocess

# a 'singular matrix' warning during the first operating point is recovered by gmin
# stepping and is not an error; the lines below end a run
_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|simulation aborted|timestep too small|"
                    r"could not find|unknown subckt")


class SpiceError(RuntimeError):
    """ngspice reported an error, ended, or printed what could not be read."""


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

"""ngspice pipe session."""
import math
import re
import subprocess

# what marks an answer as failed: an error, a failed operating point, or a
# transient operating point (ngspice's fallback, which can leave no DC solution)
FAILED = re.compile(r"error|abort|transient op|timestep too small|singular|"
                    r"not available|no such|unknown|cannot|can't|no convergence",
                    re.IGNORECASE)
STEPPING_FAILED = re.compile(r"stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NgspiceError(RuntimeError):
    """ngspice failed, ended, or gave an answer that can't be read."""


class Session:
    """An ngspice process in pipe mode with a deck loaded.

    command: how to start ngspice (list; `-p` is added), e.g. ["ngspice"].
    """

    def __init__(self, deck, command=("ngspice",), cwd=None):
        self.count = 0          # operating points read
        self._n = 0             # markers sent
        self.log = []           # every command and answer, for the run's log
        try:
            self._p = subprocess.Popen(list(command) + ["-p"], cwd=cwd,
                                       stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as e:
            raise NgspiceError(f"ngspice could not be started: {e}") from e
        try:
            self.send("set num_threads=1")
            self.send(f"source {deck}")
        except NgspiceError:
            self.kill()
            raise

    def send(self, text):
        """Send one or more command lines; return ngspice's answer: everything
        it prints (stdout and stderr) up to the `echo` marker that follows them.
        Raises NgspiceError if the answer reports a failure or ngspice ends."""
        self._n += 1
        marker = f"@@trim-done-{self._n}"
        try:
            self._p.stdin.write(f"{text}\necho {marker}\n")
            self._p.stdin.flush()
        except (BrokenPipeError, ValueError, OSError) as e:
            raise NgspiceError(f"ngspice is gone before '{text}': {e}") from e
        # collect the answer up to the marker
        lines = []
        while True:
            line = self._p.stdout.readline()
            if not line:
                self.log.append((text, "".join(lines)))
                raise NgspiceError(f"ngspice ended before answering '{text}':\n" + "".join(lines[-20:]))
            if line.strip() == marker:
                break
            lines.append(line)
        answer = "".join(lines)
        self.log.append((text, answer))
        # judge only what ngspice said: the prompt lines echo our own commands
        said = [l for l in lines if not re.match(r"^\s*ngspice \d+ ->", l)]
        bad = [l for l in said if FAILED.search(l)]
        # accept a failed stepping only when another stepping completed
        if any(STEPPING_FAILED.search(l) for l in said) and not any(STEPPING_DONE.search(l) for l in said):
            bad += [l for l in said if STEPPING_FAILED.search(l)]
        if bad:
            raise NgspiceError(f"ngspice failed on '{text}':\n" + "".join(bad[:10]))
        return answer

    def alter(self, **params):
        """Change deck parameters (alterparam) and reset the circuit."""
        cmds = [f"alterparam {k}={v}" for k, v in params.items()]
        self.send("\n".join(cmds + ["reset"]))

    def op_value(self, expr, name="trim_val"):
        """A fresh operating point, then the value of `expr` in it. Old plots
        are destroyed first, so a failed op can't leave a stale value."""
        value = self.value("op", expr, name)
        self.count += 1
        return value

    def value(self, analysis, expr, name="trim_val"):
        """Run `analysis` (one or more command lines) on a fresh set of plots,
        then return the value of `expr`, a real scalar, in the plot it leaves."""
        answer = self.send(f"destroy all\n{analysis}\nlet {name} = {expr}\nprint {name}")
        # demand one finite number
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", answer, re.M)
        if len(found) != 1:
            raise NgspiceError(f"no single reading of {name} in:\n{answer[-2000:]}")
        if not re.fullmatch(NUMBER, found[0]):
            raise NgspiceError(f"reading of {name} is not a number: {found[0]!r}")
        value = float(found[0])
        if not math.isfinite(value):
            raise NgspiceError(f"reading of {name} is not finite: {found[0]!r}")
        return value

    def close(self):
        """Quit ngspice; raises if it doesn't end cleanly."""
        if self._p.poll() is None:
            try:
                self._p.stdin.write("quit\n")
                self._p.stdin.close()
            except (BrokenPipeError, OSError):
                pass
        rest = self._p.stdout.read()
        rc = self._p.wait()
        if rc != 0:
            raise NgspiceError(f"ngspice exited with status {rc}:\n{rest[-2000:]}")

    def kill(self):
        if self._p.poll() is None:
            self._p.kill()
        self._p.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if exc[0] is None:
            self.close()
        else:
            self.kill()
        return False

# ==============================================================================
# ngpipe.py                            one ngspice session through its pipe mode
# ==============================================================================

from __future__ import annotations

import os
import queue
import subprocess
import threading
from pathlib import Path

from .spice import SimulationError, _ERROR_LINE, _tail, parse_values

_MARK = "@@neeca-done@@"


class Session:
    """ngspice in pipe mode, started in folder cwd with deck sourced.

    A command bench keeps one session for a whole search, so that a mismatch sample (drawn
    when the netlist is read) stays the same for every code it tries. Each command is followed
    by an echo of a marker, and its reply is what was printed before the marker.
    """

    def __init__(self, deck, cwd, timeout: float = 600.0, ngspice: str = "ngspice",
                 log_name: str = "session.log"):
        self.cwd = Path(cwd)
        self.timeout = timeout
        self.log = open(self.cwd / log_name, "w")
        env = dict(os.environ)
        self.proc = subprocess.Popen([ngspice, "-p", "-n"], cwd=self.cwd, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self._lines: queue.Queue = queue.Queue()
        threading.Thread(target=self._reader, daemon=True).start()
        self.cmd("set num_threads=1")
        self.cmd(f"source {Path(deck).resolve()}")

    def _reader(self):
        for line in self.proc.stdout:
            self._lines.put(line)
        self._lines.put(None)

    def cmd(self, command: str, timeout: float | None = None) -> str:
        """Run one command and return what it printed; an error line raises SimulationError."""
        if self.proc.poll() is not None:
            raise SimulationError(f"ngspice has exited (status {self.proc.returncode})")
        self.log.write(f"> {command}\n")
        self.proc.stdin.write(command + "\n")
        self.proc.stdin.write(f"echo {_MARK}\n")
        self.proc.stdin.flush()
        out = []
        wait = self.timeout if timeout is None else timeout
        while True:
            try:
                line = self._lines.get(timeout=wait)
            except queue.Empty:
                self.close()
                raise SimulationError(f"ngspice: '{command}' took longer than {wait} s") from None
            if line is None:
                raise SimulationError(f"ngspice died during '{command}':\n" + _tail("".join(out)))
            if line.strip().endswith(_MARK) and "echo" not in line:
                break
            out.append(line)

        # verdict
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        bad = [ln for ln in text.splitlines() if _ERROR_LINE.search(ln)
               or "could not find" in ln.lower() or "no such vector" in ln.lower()
               or "is not available" in ln.lower() or "no such device" in ln.lower()
               or "timestep too small" in ln.lower() or "singular matrix" in ln.lower()]
        if bad:
            raise SimulationError(f"ngspice: '{command}' failed:\n" + _tail(text))
        return text

    def values(self, command: str, names) -> dict:
        """The named values printed by a print or meas command; a missing one raises."""
        text = self.cmd(command)
        got = parse_values(text)
        missing = [n for n in names if n.lower() not in {k.lower() for k in got}]
        if missing:
            raise SimulationError(f"ngspice: '{command}' printed no value for {missing}:\n"
                                  + _tail(text))
        low = {k.lower(): v for k, v in got.items()}
        return {n: low[n.lower()] for n in names}

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except Exception:
                self.proc.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

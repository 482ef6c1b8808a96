# ----------------------------------------------------------------------------
# session.py    one ngspice process driven through a pipe
# ----------------------------------------------------------------------------

import pathlib
import queue
import re
import subprocess
import threading

from acacia import ngspice
from acacia.ngspice import SimulationError

TIMEOUT = 600.0            # s, longest wait for one batch of commands
MARKER  = "@@acacia {}@@"

# A mistyped command or a failed measure only prints a line in a session.
COMMAND_ERROR = re.compile(r"no such command|\bfailed!\s*$", re.IGNORECASE)


class Session:
    """ngspice in pipe mode on one deck. The netlist is read and expanded
    once, and every batch of commands after it (alter, tran, meas) runs on
    the same circuit. The whole conversation goes to NAME.log in the folder."""

    def __init__(self, deck, folder, name, timeout=TIMEOUT, program="ngspice"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if not (self.folder / ".spiceinit").exists():
            ngspice.write_spiceinit(self.folder)
        self.timeout = timeout
        self.batches = 0
        self.log_path = self.folder / f"{name}.log"
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.log = open(self.log_path, "w")
        self.lines = queue.Queue()
        try:
            self.process = subprocess.Popen([program, "-p", deck_path.name], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            raise SimulationError(f"{program} did not start: {error}") from None
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        try:
            self.command([], [])
        except BaseException:
            self.kill()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    # ------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------

    def command(self, commands, expected):
        """Send commands, wait for their output and return the expected
        measures by name. A fatal line, a missing measure, an exit or a
        time-out raises, and the process is then stopped."""
        marker = MARKER.format(self.batches)
        self.batches += 1
        text = "".join(f"{line}\n" for line in [*commands, f"echo {marker}"])
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.kill()
            raise SimulationError(f"ngspice ended with {self.process.returncode} before "
                                  f"a run, see {self.log_path}") from None

        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.kill()
                raise SimulationError(f"no answer from ngspice in {self.timeout:g} s, "
                                      f"see {self.log_path}") from None
            if line is None:
                self.kill()
                raise SimulationError(f"ngspice ended with {self.process.returncode} "
                                      f"in the middle of a run, see {self.log_path}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()

        for line in output:
            if ngspice.FATAL_LINE.search(line) or COMMAND_ERROR.search(line):
                self.kill()
                raise SimulationError(f"{self.log_path}: {line.strip()}")
        try:
            return ngspice.parse_measures("".join(output), expected=expected)
        except SimulationError as error:
            self.kill()
            raise SimulationError(f"{self.log_path}: {error}") from None

    # ------------------------------------------------------------------------
    # End
    # ------------------------------------------------------------------------

    def close(self):
        """Quit, and raise unless ngspice exits cleanly."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            status = self.process.wait(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            self.kill()
            raise SimulationError(f"ngspice did not quit, see {self.log_path}") from None
        self.reader.join()
        self._drain()
        self.log.close()
        if status != 0:
            raise SimulationError(f"ngspice exited with {status}, see {self.log_path}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        try:
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.reader.join()
        self._drain()
        if not self.log.closed:
            self.log.close()

    def _drain(self):
        while True:
            try:
                line = self.lines.get_nowait()
            except queue.Empty:
                return
            if line is not None and not self.log.closed:
                self.log.write(line)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False

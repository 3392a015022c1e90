"""ngspice through a pipe, one stretch of a transient at a time"""

import pathlib
import queue
import subprocess
import threading
import time

import slots
import spice


class Session:
    """One ngspice process in pipe mode on one deck, with its log beside the deck.

    Each command() sends a few control lines and waits until ngspice has
    done them, so a transient can be paused with `stop when`, read, and
    resumed. A fatal message, an exit or a time-out raises SpiceError.
    """

    def __init__(self, deck, folder, name="run", timeout=3 * 3600):
        self.folder = pathlib.Path(folder)
        spice.write_spiceinit(self.folder)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        # The process holds a core of its own from its start to its close
        self.slot = slots.slot(self.path)
        self.slot.__enter__()
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        self.count = 0
        self.lines = queue.Queue()

        # Line-buffer ngspice's output, because a pipe would hold it in blocks
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", self.path.name],
                                            cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError:
            self.log.close()
            self._release()
            raise
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *lines):
        """Send control lines, wait for them to finish, and return their output."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise spice.SpiceError(f"{self.path}: ngspice has exited; see {self.log_path}") from error
        output = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.001))
            except queue.Empty:
                raise spice.SpiceError(f"{self.path}: ngspice timed out after {self.timeout} s") from None
            if line is None:
                raise spice.SpiceError(f"{self.path}: ngspice exited {self.process.wait()} during "
                                       f"'{lines[-1]}'; see {self.log_path}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        match = spice.FATAL.search(text)
        if match:
            raise spice.SpiceError(f"{self.path}: ngspice reported '{match.group(0)}' "
                                   f"{self._detail(text)}; see {self.log_path}")
        return text

    @staticmethod
    def _detail(text):
        for line in text.splitlines():
            if "Timestep too small" in line:
                return line.strip()
        return ""

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            pass
        cpu = None if self.process.returncode is not None else spice.reap(self.process, 60)[1]
        self.reader.join(timeout=10)
        if cpu is not None:
            self.log.write("\n" + spice.CPU_LINE.format(cpu) + "\n")
        self.log.close()
        self._release()

    def _release(self):
        if self.slot is not None:
            self.slot.__exit__(None, None, None)
            self.slot = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

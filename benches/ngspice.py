"""Run ngspice decks and read the figures they print as 'name = value'."""
import re
import subprocess
import threading

from delaygen import figures


class SimulationError(Exception):
    pass


def read_figures(text, names):
    """Return the last value printed under each name; fail on a missing or garbled one."""
    try:
        return figures.read_figures(text, names)
    except figures.FigureError as error:
        raise SimulationError(str(error)) from None


def run(deck_path, log_path, timeout=1200, cwd=None):
    """Run one deck in batch mode; fail on a non-zero exit or an ngspice error line."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout, cwd=cwd)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"{line.strip()} (see {log_path})")
    return text


def check_errors(text, log_path):
    for line in text.splitlines():
        # pipe mode echoes each command behind a prompt
        line = re.sub(r"^ngspice \d+ -> ", "", line.strip())
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise SimulationError(f"{line} (see {log_path})")


class Session:
    """One ngspice process in pipe mode on one deck, so that the deck is parsed once.

    Each call of command sends lines and returns what ngspice printed for them.
    """

    def __init__(self, deck_path, log_path, timeout=1200, cwd=None):
        self.log_path, self.timeout, self.count = log_path, timeout, 0
        self.log = open(log_path, "w")
        # line-buffered, or the end marker can sit in ngspice's buffer
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck_path], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=cwd)
        try:
            self.command(["set num_threads=1"])
        except SimulationError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def command(self, lines):
        self.count += 1
        marker = f"@@end {self.count}"
        text = []
        # a hung run is killed, and then the reader sees the end of the stream
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        try:
            self.process.stdin.write("".join(line + "\n" for line in [*lines, f'echo "{marker}"']))
            self.process.stdin.flush()
            for line in self.process.stdout:
                self.log.write(line)
                if line.strip() == marker:
                    break
                text.append(line)
            else:
                raise SimulationError(f"ngspice ended before the command finished, see {self.log_path}")
        except BrokenPipeError:
            raise SimulationError(f"ngspice is no longer running, see {self.log_path}") from None
        finally:
            timer.cancel()
            self.log.flush()
        text = "".join(text)
        check_errors(text, self.log_path)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.write(self.process.stdout.read())
        self.process.stdout.close()
        self.log.close()

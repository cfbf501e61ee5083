"""ngspice session driven through a pipe."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from obmove.char.common import MODEL_LIBRARY

# Read "name = value" lines, as meas and print write them
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR_WORDS = ("error", "failed", "singular", "timestep too small", "aborted", "no such", "too many")


class SimulationError(Exception):
    """A simulation that failed or printed what cannot be read."""


class Session:
    """One ngspice process on one deck, fed commands through its standard input."""

    def __init__(self, deck_text, run_dir, name="deck"):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck = self.run_dir / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.included = included_files(deck_text)
        self.log_path = self.run_dir / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.count = 0

        # Start with one thread and no user start-up files
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "-n", str(self.deck.resolve())], cwd=self.run_dir,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, env=environment, bufsize=1)
        try:
            self.run(["set num_threads=1", "option klu"])
        except SimulationError:
            self.close()
            raise

    def fail(self, message):
        """Stop with the deck, the files it includes and the log named."""
        included = f", including {', '.join(self.included)}" if self.included else ""
        raise SimulationError(f"{message}; deck {self.deck}{included}, log {self.log_path}")

    def fail_ended(self, message, lines):
        """Stop on an ngspice that ended, quoting the first error line it printed."""
        errors = [line.strip() for line in lines if is_error_line(line)]
        cause = f"its first error line is '{errors[0]}'" if errors else "it printed no error line"
        self.fail(f"{message}; {cause}")

    def run(self, commands, check=True, may_fail=()):
        """Send commands and return the text printed until they are done."""
        self.count += 1
        marker = f"OBMOVE_DONE_{self.count}"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self.log.write(f"*** commands {self.count}\n{text}")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            # Read what the ended process printed, since it stops on a deck it cannot load
            rest = self.process.stdout.read()
            self.log.write(rest)
            self.log.flush()
            self.fail_ended("ngspice stopped before the commands ran", rest.splitlines())

        # Read until the marker, which a dead process never prints
        lines = []
        while True:
            line = self.process.stdout.readline()
            # Name an ended process that printed nothing alike, whether or not the pipe took the commands
            if not line:
                self.log.flush()
                if not lines:
                    self.fail_ended("ngspice stopped before the commands ran", lines)
                self.fail_ended(f"ngspice ended during commands {self.count}", lines)
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.flush()
        output = "".join(lines)
        if check:
            self.check_errors(output, may_fail)
        return output

    def check_errors(self, output, may_fail=()):
        allowed = {name.lower() for name in may_fail}
        for line in output.splitlines():
            if not is_error_line(line):
                continue

            # Pass over the failed measures that a search expects
            lower = line.lower()
            words = set(re.findall(r"[\w.]+", lower))
            if "measure" in lower or lower.strip().startswith("meas"):
                if words & allowed:
                    continue
            self.fail(f"ngspice reported '{line.strip()}'")

    def measure(self, commands, names, may_fail=()):
        """Run commands and return the named values they print.

        A name missing from the output stops the cell, unless may_fail lists it,
        in which case its value is None.
        """
        output = self.run(commands, may_fail=may_fail)
        values = parse_values(output)
        missing = [name for name in names if name.lower() not in values and name not in may_fail]
        if missing:
            self.fail(f"no value printed for {', '.join(missing)}")
        return {name: values.get(name.lower()) for name in names}

    def cpu_seconds(self):
        """Return the CPU time that the ngspice process has used so far, user and system."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError) as error:
            self.fail(f"cannot read the CPU time of ngspice: {error}")
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def alter_loads(session, current, wanted):
    """Alter the load capacitors cl0, cl1 and so on from the current loads to the wanted ones, in pF.

    Each altered capacitor is read back, since ngspice goes on after an alter
    that it could not apply. It returns the loads that now stand.
    """
    changed = {index: load for index, load in enumerate(wanted) if load != current[index]}
    if not changed:
        return list(current)
    commands = [f"alter @cl{index}[capacitance] = {load:.9g}e-12" for index, load in changed.items()]
    commands += [f"let load_{index} = @cl{index}[capacitance]" for index in changed]
    names = [f"load_{index}" for index in changed]
    values = session.measure(commands + [f"print {name}" for name in names], names)
    for index, load in changed.items():
        if abs(values[f"load_{index}"] - load * 1e-12) > 1e-6 * load * 1e-12:
            session.fail(f"cl{index} holds {values[f'load_{index}']:.6g} F after an alter to {load} pF")
    return list(wanted) + list(current[len(wanted):])


def is_error_line(line):
    """Tell whether a line of ngspice output carries an error word, passing over echoed commands."""
    lower = line.lower()
    if lower.startswith("ngspice") and "->" in lower:
        return False
    return any(word in lower for word in ERROR_WORDS)


def included_files(deck_text):
    """Return the files that a deck loads with .include or .lib, less the PDK's model library."""
    files = []
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc", ".lib"):
            continue
        path = words[1].strip("'\"")
        if Path(path).parts[-len(MODEL_LIBRARY.parts):] == MODEL_LIBRARY.parts:
            continue
        files.append(path)
    return files


def parse_values(output):
    """Return the name = value pairs of ngspice output, by lower-case name."""
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values

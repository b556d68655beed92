import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from .ngspice import KIT, NGSPICE, SimulationError, check, kit_spiceinit, write_spiceinit

# ngspice in pipe mode echoes nothing of its own after this line, so it ends each block
DONE = "@@done"
QUESTION = "y/n"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Session:
    """One ngspice process in pipe mode, fed one block of commands at a time.

    The deck is sourced once. Each point then changes parameters with alterparam,
    rebuilds the circuit with reset and runs its analysis, so the models are read
    once for the whole table.
    """

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit = kit_spiceinit()
        executable = shutil.which(NGSPICE)
        if executable is None:
            raise SimulationError(f"{NGSPICE} is not on the PATH")
        write_spiceinit(spiceinit, self.folder)
        (self.folder / "session.sp").write_text(deck)

        self.log = open(self.folder / "session.log", "w")
        self.points = 0
        # set once ngspice's output has ended, which may be before the process can be reaped
        self.ended = False
        self.process = subprocess.Popen(
            [executable, "-p"],
            cwd=self.folder,
            env=dict(os.environ, PDK=KIT),
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.buffer = ""
        try:
            self.block(["source session.sp"], figures=False)
        except SimulationError:
            self.close()
            raise

    def block(self, commands, figures=True, may_fail=()):
        if self.ended or self.process.poll() is not None:
            raise SimulationError(f"ngspice has ended, see {self.log.name}")
        text = "\n".join(commands) + f"\necho {DONE}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has ended, see {self.log.name}") from None
        output = self.read()
        self.log.write(output)
        if not figures:
            check_quiet(output, self.log.name)
            return {}
        try:
            return check(excused(output, may_fail), 0)
        except SimulationError as err:
            self.log.flush()
            raise SimulationError(f"{err}, see {self.log.name}") from None

    def read(self):
        """ngspice's output up to the end of the block.

        Raw reads rather than lines, because a question such as 'Run Spice anyway? y/n'
        ends with no newline and would then wait on stdin for ever.
        """
        stream = self.process.stdout.fileno()
        while True:
            lines = self.buffer.split("\n")
            for index, line in enumerate(lines[:-1]):
                if line.strip() == DONE:
                    self.buffer = "\n".join(lines[index + 1:])
                    return "\n".join(lines[:index]) + "\n"
            if QUESTION in self.buffer:
                self.log.write(self.buffer)
                self.kill()
                raise SimulationError(f"ngspice asked {QUESTION!r}, see {self.log.name}")
            chunk = os.read(stream, 65536)
            if not chunk:
                self.ended = True
                self.log.write(self.buffer)
                self.log.flush()
                raise SimulationError(f"ngspice ended inside a block, see {self.log.name}")
            self.buffer += chunk.decode(errors="replace")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def point(self, parameters, analysis, measures, may_fail=()):
        """Figures of one point: parameters changed, circuit rebuilt, analysis run.

        A measure named in may_fail, such as a crossing that a failing candidate never
        makes, may be missing from the figures; every other error still voids the point.
        """
        commands = [f"alterparam {name}={value:.12g}" for name, value in parameters.items()]
        commands += ["reset", analysis, *measures, "destroy all"]
        self.points += 1
        return self.block(commands, may_fail=may_fail)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def excused(output, names):
    """The output without the failure lines of the measures named."""
    if not names:
        return output
    pattern = re.compile(r"(?:measure\s+|meas\s+\S+\s+)(" + "|".join(map(re.escape, names)) + r")\b.*(?:failed|out of interval)",
                         re.IGNORECASE)
    return "\n".join(line for line in output.splitlines() if not pattern.search(line)) + "\n"


def check_quiet(output, log):
    # sourcing the deck prints no figures, but an error there voids the session
    try:
        check(output + "\nquiet = 1\n", 0)
    except SimulationError as err:
        raise SimulationError(f"{err}, see {log}") from None

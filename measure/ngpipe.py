"""One ngspice session driven line by line, as a tester drives a part on its load board."""

import subprocess

from .records import RecordError


class Session:
    def __init__(self, deck, folder):
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.log = []

    def ask(self, *commands):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.append(line)
            if line.strip() == marker:
                return lines
            lines.append(line)
        raise RecordError("ngspice ended before answering: " + "".join(self.log[-5:]))

    def values(self, *commands):
        """The 'name = number' lines that the commands print. An error or a missing number fails.

        Every earlier plot is destroyed first, so an analysis that fails leaves nothing to print
        rather than the last one's values."""
        commands = ("destroy all",) + commands
        found = {}
        for line in self.ask(*commands):
            text = line.split("->", 1)[-1].strip()
            lowered = text.lower()
            if lowered.startswith("error") or "no convergence" in lowered or "aborted" in lowered:
                raise RecordError(f"ngspice: {text}")
            if " = " in text:
                name, value = text.split(" = ", 1)
                try:
                    found[name.strip()] = float(value.split()[0].rstrip(","))
                except ValueError:
                    continue
        return found

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)

"""One ngspice process kept open in pipe mode, taking a block of control commands each round.

The deck is loaded once. Each round's commands go to ngspice's standard input with a sentinel
echo after them, and the round's output is read up to that sentinel before the next round is
sent. Rounds are cached under the deck and the round's commands together, so a round that ran
before is read from the cache, and a session whose rounds are all cached starts no process.
"""

import os
import subprocess
import threading
from pathlib import Path

from . import cache as cache_module
from . import files, ngspice


class Session:
    def __init__(self, deck_text, folder, kit, cache=None, cell_text=None, name="session", tail=None):
        ngspice.require_one_thread(deck_text, Path(folder) / f"{name}.sp")
        self.deck_text = deck_text
        self.folder = ngspice.prepare(folder, kit)
        self.kit = kit
        self.cache = cache
        self.cell_text = cell_text
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        files.write_text(self.deck, deck_text)
        self.tail = tail
        if tail is not None:
            tail_name, tail_text = tail
            ngspice.require_one_thread(tail_text, self.folder / tail_name)
            files.write_text(self.folder / tail_name, tail_text)
        self.process = None
        self.rounds = 0
        self.simulated = 0
        self.peak_kib = None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False

    def _start(self):
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.folder, env=self.kit.environment(),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            encoding="utf-8", errors="replace")

    def run(self, commands, on_line=None):
        """ngspice's output for one round of commands, from the cache where the round is stored."""
        self.rounds += 1
        log = self.folder / f"{self.name}.round{self.rounds}.log"
        digest = None
        if self.cache is not None:
            digest = cache_module.key(self.deck_text, self.folder, self.kit, self.cell_text, commands=commands,
                                      tail=self.tail)
            stored = self.cache.get(digest)
            if stored is not None:
                files.write_text(log, stored)
                if on_line:
                    for line in stored.splitlines():
                        on_line(line)
                return stored

        output = self._send(commands, log, on_line)
        self.simulated += 1
        if self.cache is not None:
            self.cache.put(digest, output)
        return output

    def _send(self, commands, log, on_line):
        # a round after a reported error starts a new process, since the error killed the old one
        if self.process is None or self.process.returncode is not None:
            self._start()
        sentinel = f"end of round {self.rounds}"
        text = commands.rstrip("\n") + f"\necho {sentinel}\n"

        # a writer thread, since ngspice answers while it still reads and both pipes can fill
        writer = threading.Thread(target=self._write, args=(text,), daemon=True)
        writer.start()
        lines = []
        for line in self.process.stdout:
            if line.strip() == sentinel:
                break
            lines.append(line)
            if on_line:
                on_line(line)
        else:
            writer.join()
            files.write_text(log, "".join(lines))
            status = self._reap()
            aborted = [line.strip() for line in lines if line.startswith("abort")]
            reason = f": {aborted[0]}" if aborted else ""
            raise ngspice.NgspiceError(f"{self.deck}: ngspice ended in round {self.rounds} with exit code "
                                       f"{status}{reason}; see {log.name}")
        writer.join()
        output = "".join(lines)
        files.write_text(log, output)
        reported = ngspice.errors(lines)
        if reported:
            self.kill()
            raise ngspice.NgspiceError(f"{self.deck}: ngspice reported in round {self.rounds}: "
                                       f"{reported[0]}; see {log.name}")
        return output

    def _write(self, text):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def _reap(self):
        """Waits for the process and keeps its peak resident size."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.peak_kib = usage.ru_maxrss
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass
        return self.process.returncode

    def close(self):
        if self.process is None or self.process.returncode is not None:
            return
        self._write("quit\n")
        self.process.stdout.read()
        status = self._reap()
        if status != 0:
            raise ngspice.NgspiceError(f"{self.deck}: ngspice exited with {status} after its last round")

    def kill(self):
        if self.process is None or self.process.returncode is not None:
            return
        self.process.kill()
        self._reap()

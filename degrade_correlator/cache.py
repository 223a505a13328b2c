"""Simulation results kept under the SHA-256 of everything that decides them.

The key follows a deck's includes and library sections the way ngspice 45 resolves them, so a
changed model file, OSDI file or cell netlist gives a new key and an untouched one does not.
Each entry begins with the digest and length of its output and the key it was made for, so an
entry cut short, edited in place or filed under another key is deleted and simulated again.
"""

import hashlib
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import files, ngspice

INCLUDE = re.compile(r"\.inc\S*(.*)$", re.I)
LIBRARY = re.compile(r"\.lib\S*(.*)$", re.I)
SECTION_END = re.compile(r"\.endl", re.I)
SOURCEPATH = re.compile(r"set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)", re.I)
VARIABLE = re.compile(r"\$(\w+)")
KEY = re.compile(r"[0-9a-f]{64}")
HEADER = re.compile(r"sha256 ([0-9a-f]{64}) (\d+) key ([0-9a-f]{64})")


class CacheError(Exception):
    pass


@dataclass
class _Line:
    file: Path
    number: int
    text: str
    opens: Path = None

    def where(self, folder):
        return f"{self.file or 'the deck in ' + str(folder)}, line {self.number}"


def _lines(text):
    # ngspice ends lines at newline only and drops carriage returns and leading blanks
    return [line.replace("\r", "").lstrip(" \t").rstrip() for line in text.split("\n")]


def _include_name(line):
    match = line.startswith(".") and INCLUDE.match(line)
    if not match:
        return None
    rest = match.group(1).strip()
    if not rest:
        return ""
    if rest[0] in "'\"":
        end = rest.find(rest[0], 1)
        return rest[1:end] if end > 0 else rest[1:]
    return rest.split()[0]


def _library_words(line):
    """Words after the .lib keyword, split at blanks and quotes alike as ngspice does."""
    match = line.startswith(".") and LIBRARY.match(line)
    if not match:
        return None
    return [word for word in re.split(r"[\s'\"]+", match.group(1)) if word]


class _Reader:
    """Walks one deck the way ngspice reads it, collecting the files whose lines reach the circuit."""

    def __init__(self, folder, kit):
        self.folder = Path(folder).absolute()
        self.environment = kit.environment()
        self.sourcepath = []
        self.libraries = {}
        self.texts = {}
        self.used = set()
        self.spiceinit()

    def spiceinit(self):
        path = self.folder / ".spiceinit"
        if not path.is_file():
            raise CacheError(f"{self.folder} has no .spiceinit")
        self.used.add(path.resolve())

        # sourcepath and OSDI lines
        for number, line in enumerate(_lines(path.read_bytes().decode("latin-1")), 1):
            where = f"{path}, line {number}"
            words = line.split()
            match = SOURCEPATH.match(line)
            if match:
                entries = []
                for word in match.group(1).split():
                    if word.lower() == "$sourcepath":
                        entries.extend(self.sourcepath)
                    else:
                        entries.append(self.folder / self.expand(word.strip("'\""), where))
                self.sourcepath = entries
            elif words and words[0].lower() == "osdi":
                for word in words[1:]:
                    model = self.folder / self.expand(word.strip("'\""), where)
                    if not model.is_file():
                        raise CacheError(f"{where}: OSDI file {model} does not exist")
                    self.used.add(model.resolve())

    def expand(self, text, where):
        def value(match):
            if match.group(1) not in self.environment:
                raise CacheError(f"{where}: environment variable {match.group(1)} is not set")
            return self.environment[match.group(1)]
        return VARIABLE.sub(value, text)

    def include_path(self, name, where):
        """ngspice expands only the leading $NAME parts of an include path, each from the environment."""
        parts = name.split("/")
        for index, part in enumerate(parts):
            if not part.startswith("$"):
                break
            if part[1:] not in self.environment:
                raise CacheError(f"{where}: environment variable {part[1:]} is not set")
            parts[index] = self.environment[part[1:]]
        return "/".join(parts)

    def resolve(self, name, directory, where):
        """The file ngspice opens for a name written in a file that lives in directory.

        A relative name is looked up in the run folder, then in every sourcepath entry, and only
        then beside the file that names it. ngspice appends the folder of every file it reads to
        sourcepath, so a name can also resolve to a folder read earlier.
        """
        if name.startswith("~/") and "HOME" in self.environment:
            name = self.environment["HOME"] + name[1:]
        if Path(name).is_absolute():
            candidates = [Path(name)]
        else:
            candidates = [self.folder / name]
            candidates += [entry / name for entry in self.sourcepath]
            candidates.append(directory / name)
        for candidate in candidates:
            if os.path.exists(candidate):
                return candidate
        raise CacheError(f"{where}: cannot find {name}")

    def read(self, texts, file, directory, stack):
        """Lines of one file with its includes read in place, as ngspice reads them."""
        self.sourcepath.append(directory)
        lines = []
        for number, text_line in enumerate(texts, 1):
            line = _Line(file, number, text_line)
            lines.append(line)
            name = _include_name(text_line)
            if name is None:
                continue
            where = line.where(self.folder)
            if not name:
                raise CacheError(f"{where}: the include names no file")
            found = self.resolve(self.include_path(name, where), directory, where)
            line.opens = found.resolve()
            if line.opens in stack:
                raise CacheError(f"{where}: including {found} closes a cycle")
            content = self.content(found, where)
            lines += self.read(content, line.opens, found.parent, stack + [line.opens])
        return lines

    def content(self, path, where):
        if path not in self.texts:
            try:
                self.texts[path] = _lines(path.read_bytes().decode("latin-1"))
            except OSError as error:
                raise CacheError(f"{where}: cannot read {path}: {error.strerror}") from None
        return self.texts[path]

    def deck(self, text):
        lines = self.read(_lines(text), None, self.folder, [])
        for line in lines:
            if line.file:
                self.used.add(line.file)
        for line in lines:
            words = _library_words(line.text)
            if words is None:
                continue
            if len(words) < 2:
                raise CacheError(f"{line.where(self.folder)}: a .lib line needs a file and a section")
            self.section(words[0], words[1], self.folder, line.where(self.folder), [])

    def library(self, path, where):
        """A library file is read whole, includes of every section too, and once per run."""
        real = path.resolve()
        if real not in self.libraries:
            self.libraries[real] = self.read(self.content(path, where), real, real.parent, [real])
        return real, self.libraries[real]

    def section(self, name, section, directory, where, chain):
        path, lines = self.library(self.resolve(name, directory, where), where)
        if (path, section.lower()) in chain:
            raise CacheError(f"{where}: section {section} of {path} refers back to itself")

        # section bounds
        definitions = [index for index, line in enumerate(lines)
                       if (words := _library_words(line.text)) is not None and len(words) == 1
                       and words[0].lower() == section.lower()]
        if not definitions:
            raise CacheError(f"{where}: {path} has no section {section}")
        start = definitions[0]
        ends = [index for index in range(start + 1, len(lines)) if SECTION_END.match(lines[index].text)]
        if not ends:
            raise CacheError(f"{lines[start].where(self.folder)}: section {section} has no .endl")

        # lines inside it
        self.used.add(path)
        for line in lines[start + 1:ends[0]]:
            self.used.add(line.file)
            if line.opens:
                self.used.add(line.opens)
            words = _library_words(line.text)
            if words and len(words) >= 2:
                self.section(words[0], words[1], path.parent, line.where(self.folder),
                             chain + [(path, section.lower())])


def opened_files(deck_text, folder, kit):
    """Every file whose content reaches the run of deck_text in folder, sorted.

    ngspice also opens the includes of the library sections we do not use. A missing one fails
    the run and raises here too, but their content is not part of the list.
    """
    reader = _Reader(folder, kit)
    reader.deck(deck_text)
    return sorted(reader.used)


def key(deck_text, folder, kit, cell_text=None, commands=None, tail=None):
    """SHA-256 of everything that decides a run's output.

    commands is control-language text sent to an ngspice session already running the deck. It is
    its own part, so the same deck given other commands has another key. tail is the name and text
    of the deck that resumed trials load; the voltages it includes are written during the run and
    follow from the rest, so they are never part of the key.
    """
    digest = hashlib.sha256()

    def part(label, data):
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    part("deck", deck_text.encode())
    if cell_text is not None:
        part("cell", cell_text.encode())
    if commands is not None:
        part("commands", commands.encode())
    if tail is not None:
        part("tail", f"{tail[0]}\n{tail[1]}".encode())
    for path in opened_files(deck_text, folder, kit):
        part("path", str(path).encode())
        part("file", path.read_bytes())
    part("ngspice", ngspice.version().encode())
    return digest.hexdigest()


def _entry(key, text):
    body = text.encode("utf-8")
    return f"sha256 {hashlib.sha256(body).hexdigest()} {len(text)} key {key}\n".encode() + body


def _check(data, key):
    """The output an entry holds and None, or None and what is wrong with it."""
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        return None, f"cannot be decoded as UTF-8 at byte {error.start}"
    if not text:
        return None, "empty"
    header, newline, body = text.partition("\n")
    match = HEADER.fullmatch(header)
    if not newline or not match:
        return None, "no digest line"
    if match.group(3) != key:
        return None, f"made for key {match.group(3)}, filed under another"

    # length before digest, so a file cut short says so
    length = int(match.group(2))
    if len(body) < length:
        return None, f"cut short, {len(body)} of {length} characters"
    if len(body) > length:
        return None, f"{len(body)} characters where its digest line says {length}"
    if hashlib.sha256(body.encode("utf-8")).hexdigest() != match.group(1):
        return None, "digest differs"
    return body, None


class Cache:
    def __init__(self, directory):
        self.directory = Path(directory)

    def path(self, key):
        if not KEY.fullmatch(key):
            raise CacheError(f"{key!r} is not a SHA-256 key")
        return self.directory / f"{key}.out"

    def get(self, key):
        """The stored output, or None when there is none or the entry fails its check and is deleted."""
        path = self.path(key)
        try:
            with open(path, "rb") as stream:
                status = os.fstat(stream.fileno())
                data = stream.read()
        except FileNotFoundError:
            return None
        except OSError as error:
            raise CacheError(f"cannot read cache entry {path}: {error.strerror}") from None

        text, problem = _check(data, key)
        if problem is None:
            return text
        print(f"discarded cache entry {path}: {problem}", file=sys.stderr)
        self._discard(path, status)
        return None

    def _discard(self, path, status):
        # another worker may have replaced the entry since we read it, and its file is kept
        try:
            current = os.stat(path)
            if (current.st_dev, current.st_ino) == (status.st_dev, status.st_ino):
                path.unlink()
        except FileNotFoundError:
            pass
        except OSError as error:
            raise CacheError(f"cannot delete cache entry {path}: {error.strerror}") from None

    def put(self, key, text):
        target = self.path(key)
        self.directory.mkdir(parents=True, exist_ok=True)

        # a worker reading the same key sees either no file or a whole one
        handle, temporary = tempfile.mkstemp(dir=self.directory, prefix=f".{key}.", suffix=".part")
        try:
            with os.fdopen(handle, "wb") as stream:
                stream.write(_entry(key, text))
            os.replace(temporary, target)
        except OSError as error:
            Path(temporary).unlink(missing_ok=True)
            raise files.named(error, target) from None
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    def run(self, deck_text, folder, kit, name, cell_text=None):
        """ngspice's output for the deck, from the cache when its key is stored.

        The deck and its log are written into the folder on a hit as well, so the folder always
        shows what the result came from.
        """
        folder = ngspice.prepare(folder, kit)
        digest = key(deck_text, folder, kit, cell_text)
        stored = self.get(digest)

        # hit
        if stored is not None:
            files.write_text(folder / f"{name}.sp", deck_text)
            files.write_text(folder / f"{name}.log", stored)
            return stored

        # miss
        output = ngspice.run(deck_text, folder, kit, name)
        self.put(digest, output)
        return output

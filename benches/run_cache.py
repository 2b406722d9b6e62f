# ==============================================================================
# run_cache.py             ngspice runs kept by the contents of their inputs
# ==============================================================================
"""A store of finished ngspice runs, keyed by everything that a run reads.

The model bench and the loop bench characterise the ring, the pump and the
detectors at a corner with the same decks, and a planted fault in one block
leaves the runs that never reach that block as they were. A run is therefore
kept under the SHA-256 of what it reads, and a later run of the same inputs
takes its log and data files from the store instead of simulating again;
ngspice runs here on one thread with fixed seeds, so the files are those that
the run would write.

The key reads:
- the deck, every file that it includes, inlined, the subcircuits that its
  instances reach (a subcircuit that no instance reaches does not count),
  and every other file that a line names, such as a co-simulation image;
- the folder's .spiceinit, and the files that it loads;
- ngspice itself, and each file installed with the machine (the kit's
  models and cells, under $PDK_ROOT, /opt or /usr) by path, size and change
  time.

A deck with a co-simulation (d_cosim) is always simulated: its image and
what its logic writes are the loop bench's own.

An entry is written to a temporary folder and renamed into place, so that a
run that stopped leaves none, and a run that failed is never stored. Two runs
of one key wait for each other, so the second reads the first's files. An
entry that cannot be read is simulated again, and the log says so.

The store is build/spice-cache in the project, or the folder that
ARNICA_SPICE_CACHE names; ARNICA_SPICE_CACHE=off runs every deck. .ci/run
and every make target that runs a bench empty it first, so that every figure
of a run comes from a simulation in that run.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INSTALLED = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve(), Path("/opt"), Path("/usr")]

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
OUTPUT = re.compile(r"^\s*(wrdata|write|wrs2p)\s+(\S+)", re.I | re.M)
TOKEN = re.compile(r"[^\s\[\]\"'(),=]+")


class CacheError(Exception):
    """An input that the key cannot read."""


def store():
    """The store's folder, or None where ARNICA_SPICE_CACHE is off."""
    place = os.environ.get("ARNICA_SPICE_CACHE", "")
    if place.lower() == "off":
        return None
    return Path(place) if place else ROOT / "build" / "spice-cache"


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def outside(path):
    """A file installed with the machine (the kit, ngspice, its code models)
    is known by path, size and change time; any other one is read whole."""
    resolved = Path(path).resolve()
    return any(resolved.is_relative_to(place) for place in INSTALLED)


def identity(path):
    stat = Path(path).stat()
    return f"{Path(path).resolve()} {stat.st_size} {stat.st_mtime_ns}"


def logical_lines(text):
    """Lines with their '+' continuations joined and comment lines left out."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def inlined(text, folder, external, seen=()):
    """The deck's lines with each included file of the project put in its
    place; an included file outside the project adds its identity."""
    lines = []
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(2).strip("\"'")
        path = Path(name) if Path(name).is_absolute() else Path(folder) / name
        if not path.is_file():
            raise CacheError(f"the deck includes {name}, which is not a file")
        if outside(path):
            external.add(f"{identity(path)} {match.group(3).strip()}")
            continue
        resolved = path.resolve()
        if resolved in seen:
            raise CacheError(f"{name} includes itself")
        lines.append(f".{match.group(1).lower()} section {match.group(3).strip()}")
        lines += inlined(resolved.read_text(errors="replace"), resolved.parent, external,
                         seen + (resolved,))
    return lines


def subcircuits(lines):
    """Top-level lines, and {name: [definitions]} of the subcircuits."""
    top, defined, current = [], {}, None
    for line in lines:
        opening = SUBCKT.match(line)
        if opening and current is None:
            current = [line]
            defined.setdefault(opening.group(1).lower(), []).append(current)
        elif current is not None:
            current.append(line)
            if ENDS.match(line):
                current = None
        else:
            top.append(line)
    if current is not None:
        raise CacheError(f"subcircuit {current[0].split()[1]} has no .ends")
    return top, defined


def instance_of(line):
    """The subcircuit that an X line instantiates: its last word without '='."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in word]
    return words[-1].lower() if words else None


def reached(top, defined):
    """Names of the subcircuits that the top level reaches, through X lines."""
    wanted, found = [], set()
    wanted += [instance_of(line) for line in top if line[:1] in "xX"]
    while wanted:
        name = wanted.pop()
        if name is None or name in found or name not in defined:
            continue
        found.add(name)
        for body in defined[name]:
            wanted += [instance_of(line) for line in body[1:] if line[:1] in "xX"]
    return found


def named_files(lines, folder, outputs):
    """Each file that a line names, other than the run's outputs."""
    files = set()
    for line in lines:
        if INCLUDE.match(line):
            continue
        for token in TOKEN.findall(line):
            if ("/" not in token and "." not in token) or token in outputs:
                continue
            path = Path(token) if token.startswith("/") else Path(folder) / token
            try:
                if path.is_file():
                    files.add(path)
            except OSError:
                continue
    return files


def outputs_of(text):
    """Files that the control lines write."""
    return sorted({match.group(2).strip("\"'") for match in OUTPUT.finditer(text)})


def key(deck_text, folder):
    """SHA-256 of everything a run of deck_text in folder reads."""
    folder = Path(folder)
    external = set()
    digest = hashlib.sha256()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CacheError("ngspice is not on PATH")
    external.add(identity(ngspice))
    init = folder / ".spiceinit"
    init_text = init.read_text() if init.is_file() else ""
    outputs = outputs_of(deck_text)
    lines = inlined(deck_text, folder, external)
    top, defined = subcircuits(lines)
    for path in named_files(top + [line for bodies in defined.values() for body in bodies
                                   for line in body] + logical_lines(init_text), folder, outputs):
        if outside(path):
            external.add(identity(path))
        else:
            digest.update(f"file {path.name}\n".encode())
            digest.update(hashlib.sha256(path.read_bytes()).digest())
    digest.update(f"spiceinit\n{init_text}\n".encode())
    digest.update("top\n".encode())
    for line in top:
        digest.update(f"{line}\n".encode())
    for name in sorted(reached(top, defined)):
        for body in defined[name]:
            digest.update(("\n".join(body) + "\n").encode())
    for line in sorted(external):
        digest.update(f"external {line}\n".encode())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

def read_back(entry, folder, name):
    """(log text, CPU seconds) of a stored run, with its files copied into
    folder; None where the entry is missing or does not hold what it lists."""
    manifest = entry / "manifest.json"
    if not manifest.is_file():
        return None
    try:
        made = json.loads(manifest.read_text())
        cpu = float(made["cpu_s"])
        files = list(made["files"])
        log = (entry / "run.log").read_text(errors="replace")
        for file in files:
            shutil.copyfile(entry / "files" / file, Path(folder) / file)
    except (OSError, ValueError, KeyError, TypeError) as error:
        say_line(f"{name}: the stored run {entry.name[:12]} cannot be read ({error}); "
                 "simulating again")
        return None
    (Path(folder) / f"{name}.log").write_text(log)
    return log, cpu


def keep(entry, folder, log_text, cpu, outputs):
    """Store a finished run; a file that the run did not write is not listed."""
    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(tempfile.mkdtemp(prefix=".new-", dir=entry.parent))
    (temporary / "files").mkdir()
    files = []
    for file in outputs:
        source = Path(folder) / file
        if source.is_file():
            shutil.copyfile(source, temporary / "files" / Path(file).name)
            files.append(Path(file).name)
    (temporary / "run.log").write_text(log_text)
    (temporary / "manifest.json").write_text(json.dumps({"cpu_s": cpu, "files": files}))
    try:
        os.rename(temporary, entry)
    except OSError:
        shutil.rmtree(temporary, ignore_errors=True)


def say_line(text):
    """One whole line, also where runs of one bench print side by side."""
    print(text + "\n", end="", flush=True)


def cached(folder, name, deck_text, simulate, say=say_line):
    """(log text, CPU seconds, reused): the stored run of these inputs, or
    simulate() -> (log text, CPU seconds), which raises when the run failed.

    Output files must be named plainly (no folder), as the benches write them.
    """
    place = store()
    if place is None:
        return (*simulate(), False)
    digest = key(deck_text, folder)
    entry = place / digest[:2] / digest
    lock_path = place / "locks" / f"{digest}.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = read_back(entry, folder, name)
        if found is not None:
            say(f"{name}: read back from the stored run {digest[:12]} of the same inputs")
            return (*found, True)
        if entry.exists():
            shutil.rmtree(entry, ignore_errors=True)
        log_text, cpu = simulate()
        keep(entry, folder, log_text, cpu, outputs_of(deck_text))
        return log_text, cpu, False

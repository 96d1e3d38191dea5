# Characterisation store

import fcntl
import glob
import hashlib
import json
import os
import re
import resource
import sys

FORMAT = 1


class StoreError(Exception):
    pass


def log(message):
    print(f"store: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def file_digest(path, skip_comments=False):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for line in handle:
            if skip_comments and line.lstrip().startswith(b"*"):
                continue
            digest.update(line)
    return digest.hexdigest()


def included_files(header):
    found = []
    with open(header) as handle:
        for line in handle:
            match = re.match(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", line, re.I)
            if match:
                found.append(match.group(1))
    return found


def source_files(root, patterns):
    found = set()
    for pattern in patterns:
        found.update(glob.glob(os.path.join(root, pattern), recursive=True))
    return sorted(os.path.relpath(path, root) for path in found if os.path.isfile(path))


def corner_inputs(root, header, netlists, project_files, other_files, settings):
    # Leave comment lines of the netlists out, because signoff names the bench in the first one.
    inputs = {f"setting {name}": str(value) for name, value in settings.items()}
    inputs["header"] = file_digest(header)
    for path in included_files(header):
        inputs[f"kit {path}"] = file_digest(os.path.join(os.path.dirname(header), path))
    for label, path in netlists.items():
        inputs[label] = file_digest(path, skip_comments=True)
    for path in project_files:
        inputs[f"file {path}"] = file_digest(os.path.join(root, path))
    for label, path in other_files.items():
        inputs[label] = file_digest(path)
    return inputs


# plain copy of an object's attributes, to tell what a step added
def state_of(target, skip):
    state = {}
    for name, value in vars(target).items():
        if name in skip:
            continue
        try:
            state[name] = json.loads(json.dumps(value))
        except TypeError as error:
            raise StoreError(f"attribute {name} cannot be stored: {error}")
    return state


def state_changes(before, after):
    removed = [name for name in before if name not in after]
    if removed:
        raise StoreError(f"a step removed {' '.join(removed)}, which the store cannot replay")
    changes = {}
    for name, value in after.items():
        old = before.get(name)
        if value == old:
            continue
        if not (isinstance(value, dict) and isinstance(old, dict)):
            changes[name] = {"set": value}
            continue
        if any(key not in value for key in old):
            raise StoreError(f"a step removed entries of {name}, which the store cannot replay")
        entries = {}
        for key, item in value.items():
            previous = old.get(key)
            if item == previous:
                continue
            if isinstance(item, list) and isinstance(previous, list) and item[:len(previous)] == previous:
                entries[key] = {"append": item[len(previous):]}
            else:
                entries[key] = {"set": item}
        changes[name] = {"entries": entries}
    return changes


def apply_changes(target, changes):
    for name, change in changes.items():
        if "set" in change:
            setattr(target, name, change["set"])
            continue
        value = getattr(target, name)
        for key, entry in change["entries"].items():
            if "append" in entry:
                value.setdefault(key, []).extend(entry["append"])
            else:
                value[key] = entry["set"]


class Tee:
    """Stream that writes through and keeps every completed line."""

    def __init__(self, stream, name, lines):
        self.stream, self.name, self.lines, self.partial = stream, name, lines, ""

    def write(self, text):
        self.stream.write(text)
        self.partial += text
        *complete, self.partial = self.partial.split("\n")
        self.lines += [[self.name, line] for line in complete]
        return len(text)

    def flush(self):
        self.stream.flush()

    def close_line(self):
        if self.partial:
            self.lines.append([self.name, self.partial])
            self.partial = ""


class Store:
    def __init__(self, folder, inputs, run):
        self.folder = os.path.abspath(folder)
        self.inputs = inputs
        self.run = run
        os.makedirs(self.folder, exist_ok=True)

    def key(self, piece, arguments):
        text = json.dumps({"format": FORMAT, "inputs": self.inputs, "piece": piece, "arguments": arguments},
                          sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()

    def path(self, key):
        return os.path.join(self.folder, f"{key}.json")

    def note(self, word, piece, key, made_by):
        reader = f" read_by {self.run}" if word == "hit" else ""
        with open(os.path.join(self.folder, "store.log"), "a") as handle:
            handle.write(f"{word} {key} {piece.replace(' ', '_')} made_by {made_by}{reader}\n")

    def read(self, key, piece):
        try:
            with open(self.path(key)) as handle:
                entry = json.load(handle)
        except ValueError as error:
            raise StoreError(f"{self.path(key)} is garbled ({error}); remove it to measure {piece} again")
        if entry.get("key") != key or entry.get("format") != FORMAT:
            raise StoreError(f"{self.path(key)} does not hold key {key[:16]}; remove it to measure {piece} again")
        return entry

    # stored value and entry, or a fresh one made under the key's lock
    def fetch(self, piece, arguments, make):
        key = self.key(piece, arguments)
        if os.path.exists(self.path(key)):
            return self.hit(piece, key)

        with open(os.path.join(self.folder, f"{key}.lock"), "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                log(f"{piece} (key {key[:16]}) is being made by another run, waiting for it")
                fcntl.flock(lock, fcntl.LOCK_EX)
            if os.path.exists(self.path(key)):
                return self.hit(piece, key)
            return self.make(piece, arguments, key, make)

    def hit(self, piece, key):
        entry = self.read(key, piece)
        log(f"hit {piece} (key {key[:16]}), made by {entry['run']} in {entry['cpu_s']:.1f} s CPU")
        self.note("hit", piece, key, entry["run"])
        for stream, line in entry["output"]:
            if stream == "stdout" and re.match(r"^\s*\w+\s*=\s*\S+\s*$", line):
                print(line, flush=True)
            else:
                print(f"store: | {line}", file=sys.stderr, flush=True)
        entry["hit"] = True
        return entry["value"], entry

    def make(self, piece, arguments, key, make):
        log(f"miss {piece} (key {key[:16]}), measuring it in {self.run}")
        self.note("miss", piece, key, self.run)
        lines = []
        streams = (sys.stdout, sys.stderr)
        tees = (Tee(sys.stdout, "stdout", lines), Tee(sys.stderr, "stderr", lines))
        before = cpu_seconds()
        sys.stdout, sys.stderr = tees
        try:
            value = make()
        except BaseException:
            log(f"{piece} failed in {self.run}, so nothing is stored under key {key[:16]}")
            raise
        finally:
            sys.stdout, sys.stderr = streams
            for tee in tees:
                tee.close_line()

        entry = {"format": FORMAT, "key": key, "piece": piece, "arguments": arguments, "run": self.run,
                 "cpu_s": cpu_seconds() - before, "output": lines, "value": value, "inputs": self.inputs}
        try:
            text = json.dumps(entry, indent=1, sort_keys=True)
        except TypeError as error:
            raise StoreError(f"{piece} gave a value that cannot be stored: {error}")

        # write aside, then rename, so that a reader never sees a partial piece
        partial = f"{self.path(key)}.partial.{os.getpid()}"
        with open(partial, "w") as handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(partial, self.path(key))
        log(f"stored {piece} (key {key[:16]}) after {entry['cpu_s']:.1f} s CPU")
        self.note("stored", piece, key, self.run)
        entry["hit"] = False
        return value, entry


class Bypass:
    """Stand-in for the store when it is turned off: every piece is made and nothing is kept."""

    def fetch(self, piece, arguments, make):
        log(f"off, measuring {piece} here")
        before = cpu_seconds()
        value = make()
        return value, {"hit": False, "cpu_s": cpu_seconds() - before, "run": None, "arguments": arguments}

# Bench log follower

import argparse
import os
import re
import signal
import subprocess
import sys
import time

LOG_NAME = "command.log"
PROGRESS = re.compile(r"^[a-z][a-z0-9_]*: ")


def say(message):
    print(message, file=sys.stderr, flush=True)


class Log:
    def __init__(self, path, label):
        self.path = path
        self.label = label
        self.inode = None
        self.offset = 0
        self.rest = b""

    # print the new progress lines
    def read(self, final):
        try:
            with open(self.path, "rb") as handle:
                status = os.fstat(handle.fileno())
                if status.st_ino != self.inode or status.st_size < self.offset:
                    self.inode, self.offset, self.rest = status.st_ino, 0, b""
                handle.seek(self.offset)
                data = handle.read()
        except OSError:
            return
        self.offset += len(data)
        lines = (self.rest + data).split(b"\n")
        self.rest = lines.pop()
        if final and self.rest:
            lines.append(self.rest)
            self.rest = b""
        for line in lines:
            text = line.decode("utf-8", "replace").rstrip("\r")
            if PROGRESS.match(text):
                say(f"[{self.label}] {text}")


# Pick up the logs written since the start. Older ones are left over from the last run,
# which signoff empties, so they are skipped.
def scan(folder, logs, since):
    for root, _, files in os.walk(folder):
        path = os.path.join(root, LOG_NAME)
        if LOG_NAME not in files or path in logs:
            continue
        try:
            if os.stat(path).st_mtime < since:
                continue
        except OSError:
            continue
        parts = [part for part in os.path.relpath(root, folder).split(os.sep) if part != "spec"]
        logs[path] = Log(path, " ".join(parts))


def main():
    parser = argparse.ArgumentParser(usage="%(prog)s [--interval SECONDS] FOLDER -- COMMAND ...",
                                     description="Run a command and show the progress lines of its bench logs")
    parser.add_argument("folder")
    parser.add_argument("--interval", type=float, default=2.0)
    split = sys.argv.index("--") if "--" in sys.argv else len(sys.argv)
    arguments = parser.parse_args(sys.argv[1:split])
    command = sys.argv[split + 1:]
    if not command:
        parser.error("no command after --")

    # start the command and pass signals on to it
    say(f"follow_logs: progress of the bench logs under {arguments.folder} (spec/BENCH/CORNER/{LOG_NAME})")
    since = time.time() - 1.0
    try:
        child = subprocess.Popen(command)
    except OSError as error:
        say(f"follow_logs: cannot start {command[0]}: {error.strerror}")
        return 127
    for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, lambda number, frame: child.send_signal(number))

    # follow the logs until the command ends, then read them once more
    logs = {}
    while True:
        done = child.poll() is not None
        scan(arguments.folder, logs, since)
        for log in logs.values():
            log.read(done)
        if done:
            break
        time.sleep(arguments.interval)

    # name the full logs and end as the command did
    for path in sorted(logs):
        say(f"follow_logs: full log {path}")
    if not logs:
        say(f"follow_logs: no bench log appeared under {arguments.folder}")
    code = child.returncode
    if code < 0:
        signal.signal(-code, signal.SIG_DFL)
        os.kill(os.getpid(), -code)
        return 128 - code
    return code


if __name__ == "__main__":
    sys.exit(main())

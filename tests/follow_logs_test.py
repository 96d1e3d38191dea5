# Bench log follower test

import os
import signal
import subprocess
import sys
import tempfile
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FOLLOWER = os.path.join(ROOT, "benches/follow_logs.py")

# Two benches write their logs while the command prints to both streams. The last lines come
# just before the exit, and alpha's last line has no newline.
DUMMY = r"""
import os, sys, time
folder = sys.argv[1]
def append(bench, corner, text):
    path = os.path.join(folder, "spec", bench, corner, "command.log")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "a") as handle:
        handle.write(text)
print("dummy stdout line", flush=True)
print("dummy stderr line", file=sys.stderr, flush=True)
append("alpha", "tt", "alpha: first step\ngain = 3.5\n")
time.sleep(0.6)
append("beta", "ss", "beta: second step\ncase x: PASS\n")
time.sleep(0.6)
append("beta", "ss", "beta: last line\n")
append("alpha", "tt", "alpha: unterminated")
sys.exit(int(sys.argv[2]))
"""

FAILURES = []


def check(condition, message):
    print(f"{'ok  ' if condition else 'FAIL'} {message}", flush=True)
    if not condition:
        FAILURES.append(message)


def follow(folder, *command):
    arguments = [sys.executable, FOLLOWER, "--interval", "0.2", folder, "--", *command]
    return subprocess.run(arguments, capture_output=True, text=True)


def run_dummy(code):
    with tempfile.TemporaryDirectory() as folder:
        # plant a log left over from an older run
        stale = os.path.join(folder, "spec", "old", "tt", "command.log")
        os.makedirs(os.path.dirname(stale))
        with open(stale, "w") as handle:
            handle.write("old: stale line\n")
        hour_ago = time.time() - 3600
        os.utime(stale, (hour_ago, hour_ago))

        result = follow(folder, sys.executable, "-c", DUMMY, folder, str(code))
        lines = result.stderr.splitlines()
        print(f"follow_logs_test: dummy exiting with {code}", flush=True)
        check(result.returncode == code, f"exit code {result.returncode}, expected {code}")
        check(result.stdout == "dummy stdout line\n", f"stdout passed through unchanged: {result.stdout!r}")
        check("dummy stderr line" in lines, "stderr passed through")
        check(lines[0] == f"follow_logs: progress of the bench logs under {folder} (spec/BENCH/CORNER/command.log)",
              f"first line names the logs: {lines[0]!r}")
        for line in ["[alpha tt] alpha: first step", "[beta ss] beta: second step", "[beta ss] beta: last line",
                     "[alpha tt] alpha: unterminated"]:
            check(lines.count(line) == 1, f"'{line}' printed once")
        beta = [line for line in lines if line.startswith("[beta ss]")]
        check(beta == ["[beta ss] beta: second step", "[beta ss] beta: last line"], f"beta's lines in order: {beta}")
        check(not any("gain" in line or "case x" in line for line in lines), "figures and other lines not shown")
        check(not any("stale" in line for line in lines), "older log skipped")
        for bench, corner in [("alpha", "tt"), ("beta", "ss")]:
            path = os.path.join(folder, "spec", bench, corner, "command.log")
            check(f"follow_logs: full log {path}" in lines, f"full log of {bench} {corner} named")


def run_signals():
    with tempfile.TemporaryDirectory() as folder:
        # child killed by a signal
        print("follow_logs_test: dummy killed by SIGTERM", flush=True)
        result = follow(folder, sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGTERM)")
        check(result.returncode == -signal.SIGTERM, f"ended by SIGTERM: {result.returncode}")
        check(f"follow_logs: no bench log appeared under {folder}" in result.stderr, "no log reported")

        # SIGTERM to the follower alone reaches the command
        print("follow_logs_test: SIGTERM to the follower", flush=True)
        arguments = [sys.executable, FOLLOWER, "--interval", "0.2", folder, "--", sys.executable, "-c",
                     "import time; print('dummy started', flush=True); time.sleep(20)"]
        follower = subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        check(follower.stdout.readline() == "dummy started\n", "command started")
        follower.send_signal(signal.SIGTERM)
        follower.communicate()
        check(follower.returncode == -signal.SIGTERM, f"command stopped by the forwarded SIGTERM: {follower.returncode}")


def run_bad_input():
    with tempfile.TemporaryDirectory() as folder:
        print("follow_logs_test: missing and garbled input", flush=True)
        cases = [
            ("no separator", [folder, "true"]),
            ("no command", [folder, "--"]),
            ("no folder", ["--", "true"]),
            ("bad interval", ["--interval", "soon", folder, "--", "true"]),
            ("missing command", [folder, "--", os.path.join(folder, "missing_command")]),
        ]
        for name, arguments in cases:
            result = subprocess.run([sys.executable, FOLLOWER, *arguments], capture_output=True, text=True)
            check(result.returncode != 0, f"{name}: exit code {result.returncode}")


run_dummy(0)
run_dummy(3)
run_signals()
run_bad_input()
if FAILURES:
    print(f"follow_logs_test: {len(FAILURES)} failures", flush=True)
    sys.exit(1)
print("follow_logs_test: all passed", flush=True)

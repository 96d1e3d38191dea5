# Characterisation store test

import multiprocessing
import os
import sys
import tempfile
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import charac_cache  # noqa: E402

FAILURES = []


def check(condition, message):
    print(f"{'ok  ' if condition else 'FAIL'} {message}", flush=True)
    if not condition:
        FAILURES.append(message)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def inputs(folder, netlist_text, corner="tt"):
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    write(header, f"* {corner}\n.temp 25\n.param vdd=1.8\n")
    write(netlist, netlist_text)
    return charac_cache.corner_inputs(folder, header, {"netlist": netlist}, [], {}, {"corner": corner})


def made(calls, value):
    def make():
        calls.append(value)
        print(f"figure_{value} = {value}")
        return {"value": value}
    return make


# writer that holds the key's lock for a while, then stores its piece or fails
def slow_writer(folder, netlist_text, ready, fail):
    store = charac_cache.Store(os.path.join(folder, "store"), inputs(folder, netlist_text), "run_slow")

    def make():
        ready.set()
        time.sleep(1.0)
        if fail:
            raise RuntimeError("simulation failed")
        return {"value": "slow"}
    try:
        store.fetch("piece", {"code": 1}, make)
    except RuntimeError:
        pass


def race(folder, clean, fail, calls):
    os.makedirs(folder)
    ready = multiprocessing.Event()
    writer = multiprocessing.Process(target=slow_writer, args=(folder, clean, ready, fail))
    writer.start()
    ready.wait(10)
    waiting = charac_cache.Store(os.path.join(folder, "store"), inputs(folder, clean), "run_wait")
    result = waiting.fetch("piece", {"code": 1}, made(calls, "waited"))
    writer.join()
    return result


def main():
    with tempfile.TemporaryDirectory() as folder:
        clean = "* The cells of bench lane_long\n.subckt ctle a b\nR1 a b 1k\n.ends\n"
        store = charac_cache.Store(os.path.join(folder, "store"), inputs(folder, clean), "run_a")

        # make, then read back
        print("store: first fetch measures, second reads", flush=True)
        calls = []
        first, entry = store.fetch("piece", {"code": 1}, made(calls, 1))
        check(not entry["hit"] and calls == [1], "an empty store makes the piece")
        again, entry = store.fetch("piece", {"code": 1}, made(calls, 2))
        check(entry["hit"] and calls == [1] and again == first, "a second fetch returns the stored piece")
        check(entry["run"] == "run_a", "the stored piece names the run that made it")
        check(["stdout", "figure_1 = 1"] in entry["output"], "the stored piece keeps the figures it printed")

        # the bench name in a netlist comment does not change the key
        renamed = clean.replace("lane_long", "link_model")
        other = charac_cache.Store(os.path.join(folder, "store"), inputs(folder, renamed), "run_b")
        _, entry = other.fetch("piece", {"code": 1}, made(calls, 3))
        check(entry["hit"] and calls == [1], "a netlist that differs in a comment line only is a hit")

        # changed inputs are misses
        print("store: changed inputs", flush=True)
        faulty = clean.replace("1k", "2k")
        patched = charac_cache.Store(os.path.join(folder, "store"), inputs(folder, faulty), "run_c")
        value, entry = patched.fetch("piece", {"code": 1}, made(calls, 4))
        check(not entry["hit"] and value == {"value": 4}, "a changed device value in the netlist is a miss")
        _, entry = store.fetch("piece", {"code": 2}, made(calls, 5))
        check(not entry["hit"], "a changed argument is a miss")
        slow = charac_cache.Store(os.path.join(folder, "store"), inputs(folder, clean, "ss"), "run_d")
        _, entry = slow.fetch("piece", {"code": 1}, made(calls, 6))
        check(not entry["hit"], "another corner is a miss")
        source = os.path.join(folder, "bench.py")
        write(source, "RUNS = 1\n")
        keyed = dict(inputs(folder, clean))
        keyed.update(charac_cache.corner_inputs(folder, os.path.join(folder, "header.spice"), {}, ["bench.py"],
                                                {}, {"corner": "tt"}))
        first_key = charac_cache.Store(os.path.join(folder, "store"), keyed, "run_e").key("piece", {})
        write(source, "RUNS = 2\n")
        keyed.update(charac_cache.corner_inputs(folder, os.path.join(folder, "header.spice"), {}, ["bench.py"],
                                                {}, {"corner": "tt"}))
        second_key = charac_cache.Store(os.path.join(folder, "store"), keyed, "run_e").key("piece", {})
        check(first_key != second_key, "a changed bench source changes the key")

        # a failed writer leaves nothing, and the next run makes the piece
        print("store: failed writer", flush=True)

        def broken():
            print("half a piece")
            raise RuntimeError("simulation failed")
        try:
            store.fetch("broken", {}, broken)
            check(False, "a failing writer raises")
        except RuntimeError:
            check(True, "a failing writer raises")
        key = store.key("broken", {})
        leftovers = [name for name in os.listdir(store.folder) if name.startswith(key) and not name.endswith(".lock")]
        check(leftovers == [], "a failed piece leaves no file in the store")
        _, entry = store.fetch("broken", {}, made(calls, 7))
        check(not entry["hit"] and calls[-1] == 7, "the next fetch after a failure makes the piece itself")

        # a piece that cannot be written as JSON is not stored
        try:
            store.fetch("unwritable", {}, lambda: {"value": object()})
            check(False, "a piece that cannot be stored raises")
        except charac_cache.StoreError:
            check(True, "a piece that cannot be stored raises")
        check(not os.path.exists(store.path(store.key("unwritable", {}))), "and leaves no file")

        # a second run waits for the lock holder and reads its piece
        print("store: two runs of the same key at once", flush=True)
        value, entry = race(os.path.join(folder, "fresh"), clean, False, calls)
        check(entry["hit"] and value == {"value": "slow"} and entry["run"] == "run_slow",
              "a run that finds the key locked waits and reads the piece")
        value, entry = race(os.path.join(folder, "failed"), clean, True, calls)
        check(not entry["hit"] and value == {"value": "waited"} and entry["run"] == "run_wait",
              "a run that waited on a failed writer makes the piece itself")

        # garbled file is an error, never a silent pass
        print("store: garbled piece", flush=True)
        write(store.path(store.key("piece", {"code": 1})), "{\"format\": 1, \"key\"")
        try:
            store.fetch("piece", {"code": 1}, made(calls, 9))
            check(False, "a garbled stored piece raises")
        except charac_cache.StoreError:
            check(True, "a garbled stored piece raises")

        # state changes replay onto a fresh object
        print("store: state changes", flush=True)

        class Records:
            def __init__(self):
                self.records = {"pulse": ["pulse long 0"], "dco": []}
                self.chosen = {}
                self.lane = None

        made_here, replayed = Records(), Records()
        before = charac_cache.state_of(made_here, ("lane",))
        made_here.records["pulse"].append("pulse long 1")
        made_here.chosen["long"] = {"code": 10}
        changes = charac_cache.state_changes(before, charac_cache.state_of(made_here, ("lane",)))
        charac_cache.apply_changes(replayed, changes)
        check(vars(replayed) == vars(made_here), "replayed changes give the same records")

    if FAILURES:
        print(f"charac_cache_test: {len(FAILURES)} failures", flush=True)
        return 1
    print("charac_cache_test: all passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

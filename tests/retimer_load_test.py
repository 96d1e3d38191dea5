# Retimer load copy test

import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RETIMER = os.path.join(ROOT, "spice/retimer.sp")
BENCHES = [os.path.join(ROOT, "benches/slicer_offset.sp"), os.path.join(ROOT, "benches/slicer_trim.sp"),
           os.path.join(ROOT, "benches/slicer_decision.sp")]

# Nets of flip-flop a0 that the slicer's q reaches with the retimer clocks held low
LOAD_NETS = {"q0", "a0_m1", "a0_m2", "a0_s1"}
CLOCK_NETS = {"c0", "c0b"}
BENCH_NETS = {"q0": "q", "vss": "0", "ck_ret0": "tie_lo"}

FAILURES = []


class LoadError(Exception):
    pass


def check(condition, message):
    print(f"{'ok  ' if condition else 'FAIL'} {message}", flush=True)
    if not condition:
        FAILURES.append(message)


def device(line):
    words = line.split("$")[0].split()
    if len(words) < 6:
        raise LoadError(f"'{line}' is not a transistor line")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise LoadError(f"'{word}' in '{line}' is not a parameter")
        parameters[key] = value
    return {"nodes": words[1:5], "model": words[5], "parameters": parameters}


def retimer_devices(text):
    match = re.search(r"^\.subckt retimer .*?^\.ends", text, re.M | re.S)
    if not match:
        raise LoadError("no retimer subcircuit")
    devices = {}
    for line in match.group(0).splitlines():
        if line.startswith("X"):
            devices[line.split()[0]] = device(line)
    return devices


def expected_load(text):
    # Keep every device on a net of the load and every driver of the held clocks
    devices = retimer_devices(text)
    load = {}
    for name, found in devices.items():
        nodes = found["nodes"]
        if LOAD_NETS & set(nodes) or nodes[0] in CLOCK_NETS:
            mapped = dict(found, nodes=[BENCH_NETS.get(node, node) for node in nodes])
            load[name] = mapped
    if not load:
        raise LoadError("the retimer has no device on flip-flop a0")
    return load


def bench_load(text, names):
    load = {}
    for line in text.splitlines():
        words = line.split()
        if words and (words[0] in names or re.match(r"X(ck0|a0_)", words[0])):
            load[words[0]] = device(line)
    return load


def compare(bench_text, retimer_text):
    expected = expected_load(retimer_text)
    copied = bench_load(bench_text, set(expected))
    problems = []
    for name in sorted(set(expected) | set(copied)):
        if name not in copied:
            problems.append(f"{name} of the retimer is missing")
        elif name not in expected:
            problems.append(f"{name} is not a device of the retimer load")
        elif copied[name] != expected[name]:
            problems.append(f"{name} differs from the retimer: {copied[name]} against {expected[name]}")
    return problems


def read(path):
    if not os.path.exists(path):
        raise LoadError(f"{path} does not exist")
    with open(path) as handle:
        return handle.read()


def main():
    retimer = read(RETIMER)

    # Check the benches against the retimer
    for bench in BENCHES:
        problems = compare(read(bench), retimer)
        for problem in problems:
            print(f"     {problem}")
        check(not problems, f"{os.path.basename(bench)} loads q as the retimer does")

    # Check that a changed width is found
    bench = read(BENCHES[0])
    changed = bench.replace("Xa0_mtn q c0b a0_m1 0 sky130_fd_pr__nfet_01v8 w=0.42",
                            "Xa0_mtn q c0b a0_m1 0 sky130_fd_pr__nfet_01v8 w=0.84")
    check(changed != bench and any("Xa0_mtn differs" in p for p in compare(changed, retimer)),
          "a copied device with another width fails")

    # Check that a new device on the master node is found
    extra = "Xa0_xtn a0_m4 c0 a0_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
    grown = retimer.replace(".ends retimer", extra + ".ends retimer")
    check(grown != retimer and any("Xa0_xtn of the retimer is missing" in p for p in compare(bench, grown)),
          "a retimer device on the load that the bench lacks fails")

    # Check that a garbled line and a missing subcircuit fail
    for label, bench_text, retimer_text in [
            ("a garbled copied line", bench.replace("w=0.42 l=0.15 ad=0.1218", "w=0.42 l0.15 ad=0.1218", 1), retimer),
            ("a netlist without the retimer", bench, "* empty\n")]:
        try:
            compare(bench_text, retimer_text)
            check(False, f"{label} fails")
        except LoadError as error:
            check(True, f"{label} fails ({error})")

    if FAILURES:
        print(f"retimer_load_test: {len(FAILURES)} failed")
        return 1
    print("retimer_load_test: all passed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoadError as error:
        print(f"FAIL {error}")
        sys.exit(1)

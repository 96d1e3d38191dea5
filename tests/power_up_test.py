# Power-up settling test

import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import power_up as pu  # noqa: E402
from lane_decks import BenchError  # noqa: E402

FAILURES = []
UP = 1e-6
TAU = 100e-9
FINAL = 3.5e-6


def check(condition, message):
    print(f"{'ok  ' if condition else 'FAIL'} {message}", flush=True)
    if not condition:
        FAILURES.append(message)


def fails(call, message):
    try:
        call()
    except BenchError:
        check(True, message)
        return
    check(False, message)


def samples(end=UP + 4e-6, step=1e-9):
    return np.arange(0, end, step)


# zero before the supply is up, then an exponential approach from below or above
def approach(time, start_fraction):
    after = np.clip(time - UP, 0, None)
    return FINAL * (1 + (start_fraction - 1) * np.exp(-after / TAU))


def test_known_answers():
    time = samples()
    settle, final = pu.settling_time(time, approach(time, 0.0), UP)
    expected = TAU * math.log(100)
    check(abs(settle - expected) < 0.5e-9, f"rise from zero settles in tau ln 100 ({settle * 1e9:.2f} ns)")
    check(abs(final / FINAL - 1) < 1e-9, "final value is the settled current")

    settle, _ = pu.settling_time(time, approach(time, 1.5), UP)
    expected = TAU * math.log(50)
    check(abs(settle - expected) < 0.5e-9, f"overshoot of 50% settles in tau ln 50 ({settle * 1e9:.2f} ns)")

    settle, _ = pu.settling_time(time, -approach(time, 0.0), UP)
    check(abs(settle - TAU * math.log(100)) < 0.5e-9, "a negative current settles alike")

    settle, _ = pu.settling_time(time, approach(time, 0.0), UP, band=0.02)
    check(abs(settle - TAU * math.log(50)) < 0.5e-9, "a 2% band gives tau ln 50")

    # the last excursion counts, not the first entry into the band
    value = approach(time, 0.0)
    value[(time > UP + 1.5e-6) & (time < UP + 1.6e-6)] *= 1.03
    settle, _ = pu.settling_time(time, value, UP)
    check(abs(settle - 1.6e-6) < 2e-9, f"a late 3% excursion sets the time ({settle * 1e9:.1f} ns)")

    # inside the band before the supply is up
    value = np.full_like(time, FINAL)
    value[time < 0.5e-6] = 0
    settle, _ = pu.settling_time(time, value, UP)
    check(settle == 0, "a current settled before the supply is up gives zero")


def test_never_settles():
    time = samples()
    drift = FINAL * (1 + 0.05 * (time - time[-1]) / 1e-6)
    fails(lambda: pu.settling_time(time, drift, UP), "a current drifting 5% a microsecond fails")
    ringing = FINAL * (1 + 0.05 * np.sin(2 * np.pi * time / 200e-9))
    fails(lambda: pu.settling_time(time, ringing, UP), "a current ringing by 5% fails")
    fails(lambda: pu.settling_time(time, np.zeros_like(time), UP), "a core that never starts fails")
    fails(lambda: pu.settling_time(time, approach(time, 0.0), time[-1] - 0.5e-6),
          "a run that ends within the hold after the supply is up fails")
    value = approach(time, 0.0)
    value[-100] = np.nan
    fails(lambda: pu.settling_time(time, value, UP), "a non-finite sample fails")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_inputs():
    rows = "".join(f" {k * 1e-9:.6e} {k * 1e-7:.6e}  {k * 1e-9:.6e} {0.5:.6e}\n" for k in range(40))
    with tempfile.TemporaryDirectory() as folder:
        time, values = pu.read_wave(write(folder, "good.txt", rows), 2)
        check(values.shape == (40, 2) and abs(values[10, 0] - 1e-6) < 1e-18 and values[3, 1] == 0.5,
              "wrdata columns read in order")
        fails(lambda: pu.read_wave(os.path.join(folder, "absent.txt"), 2), "a missing file fails")
        fails(lambda: pu.read_wave(write(folder, "text.txt", rows + " 4e-8 abc 4e-8 1\n"), 2),
              "a garbled line fails")
        fails(lambda: pu.read_wave(write(folder, "short.txt", rows + " 4e-8 1\n"), 2), "a short line fails")
        fails(lambda: pu.read_wave(write(folder, "nan.txt", rows + " 4e-8 nan 4e-8 1\n"), 2), "a nan fails")
        fails(lambda: pu.read_wave(write(folder, "back.txt", rows + " 1e-9 1 1e-9 1\n"), 2),
              "a time that goes back fails")
        fails(lambda: pu.read_wave(write(folder, "few.txt", rows[:200]), 2), "too few samples fail")
        fails(lambda: pu.read_wave(write(folder, "scale.txt", rows.replace(" 5.000000e-01", " 5.0e-01")
                                         .replace("  3.000000e-09", "  3.5e-09")), 2),
              "a second time scale fails")
        check(pu.op_current(write(folder, "op.txt", "@r.xbias.xrref.rbody[i] = 3.51e-06\n")) == 3.51e-6,
              "operating-point current read")
        fails(lambda: pu.op_current(write(folder, "op_bad.txt", "Error: no such vector\n")),
              "an operating-point file without a value fails")


def test_worst_and_ports():
    check(pu.worst_settle([("ramp_100ns", 0.3e-6), ("ramp_10us", 0.1e-6)]) == ("ramp_100ns", 0.3e-6),
          "worst ramp first")
    check(pu.worst_settle([("ramp_10us", 0.1e-6), ("ramp_100ns", 0.3e-6)]) == ("ramp_100ns", 0.3e-6),
          "worst ramp last")
    fails(lambda: pu.worst_settle([]), "no ramp fails")
    check([pu.ramp_name(ramp) for ramp in pu.RAMPS] == ["ramp_100ns", "ramp_10us", "ramp_100us"], "ramp names")
    today = ["vdd", "vss", "iout", "start"] + [f"p{k}" for k in range(7, -1, -1)]
    check(pu.ring_line(today).split()[1:5] == ["vdd_a", "0", "iout", "start"], "ring ports without en")
    line = pu.ring_line(["vdd", "vss", "en"] + today[2:])
    check(line.split()[3] == "en_clk", "ring en taken from en_clk")
    fails(lambda: pu.ring_line(today + ["stop"]), "an unknown ring port fails")


def main():
    for test in (test_known_answers, test_never_settles, test_inputs, test_worst_and_ports):
        print(f"power_up_test: {test.__name__}", flush=True)
        test()
    if FAILURES:
        print(f"power_up_test: {len(FAILURES)} failed", flush=True)
        return 1
    print("power_up_test: all passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

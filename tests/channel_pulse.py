#!/usr/bin/env python3
"""Channel pulse response against S21"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_MODEL = ROOT / "benches" / "channel.sp"

WINDOW = 40e-9
STEP = 2e-12
FREQ_STEP = 1 / WINDOW
FREQ_POINTS = 800
PULSE_START = 1e-9
PULSE_WIDTH = 500e-12
PULSE_EDGE = 60e-12
SOURCE_VOLTS = 1.0

AMPLITUDE_TOLERANCE = 0.05
TIME_TOLERANCE = 20e-12


class CheckError(Exception):
    pass


def pulse_corners():
    rise = PULSE_START
    fall = PULSE_START + PULSE_WIDTH
    return [0, 0, rise, 0, rise + PULSE_EDGE, SOURCE_VOLTS, fall, SOURCE_VOLTS, fall + PULSE_EDGE, 0]


def deck(channel, analysis):
    # Split the differential source evenly over the two legs
    half = SOURCE_VOLTS / 2
    corners = pulse_corners()
    times = corners[0::2]
    positive = " ".join(f"{t:.4g} {v * half:.4g}" for t, v in zip(times, corners[1::2]))
    negative = " ".join(f"{t:.4g} {-v * half:.4g}" for t, v in zip(times, corners[1::2]))
    if analysis == "ac":
        sources = [f"Vsrcp srcp 0 dc 0 ac {half}", f"Vsrcn srcn 0 dc 0 ac {half} 180"]
        control = [
            f"ac lin {FREQ_POINTS} {FREQ_STEP:.6g} {FREQ_STEP * FREQ_POINTS:.6g}",
            "let hr = real(v(outp) - v(outn))",
            "let hi = imag(v(outp) - v(outn))",
            "wrdata ac.dat hr hi",
        ]
    else:
        sources = [f"Vsrcp srcp 0 pwl({positive})", f"Vsrcn srcn 0 pwl({negative})"]
        control = [
            f"tran {STEP:.3g} {WINDOW:.3g} 0 {STEP:.3g}",
            "let vod = v(outp) - v(outn)",
            "wrdata tran.dat vod",
        ]
    return "\n".join([
        f"{channel} pulse check",
        f'.include "{CHANNEL_MODEL}"',
        *sources,
        "Rsrcp srcp inp 50",
        "Rsrcn srcn inn 50",
        f"Xchannel inp inn outp outn 0 {channel}",
        "Rloadp outp 0 50",
        "Rloadn outn 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, name, text):
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on the path")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode} on {name}")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower():
            raise CheckError(f"ngspice reported '{line.strip()}' on {name}")


def read_table(path, names, min_rows):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path.name} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != names:
        raise CheckError(f"{path.name} has columns {header}, expected {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path.name} line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CheckError(f"{path.name} line {number} is not numeric") from None
    table = np.array(rows)
    if len(rows) < min_rows:
        raise CheckError(f"{path.name} has {len(rows)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CheckError(f"{path.name} has a first column that does not rise")
    return table


def predicted_pulse(table):
    freq = table[:, 0]
    expected = FREQ_STEP * np.arange(1, FREQ_POINTS + 1)
    if len(freq) != FREQ_POINTS or np.max(np.abs(freq - expected)) > 1e-6 * FREQ_STEP * FREQ_POINTS:
        raise CheckError("the AC sweep is not on the expected frequency grid")
    response = table[:, 1] + 1j * table[:, 2]

    # Take the DC point from the lowest bin, whose phase is small
    response = np.concatenate([[abs(response[0])], response])

    # Sample the open-circuit source pulse and take its spectrum
    samples = int(round(WINDOW / STEP))
    time = np.arange(samples) * STEP
    corners = pulse_corners()
    source = np.interp(time, corners[0::2], corners[1::2])
    spectrum = np.fft.rfft(source)[:len(response)] * response

    # Zero-pad to 0.5 ps so the peak is found without fitting
    fine = samples * 4
    padded = np.zeros(fine // 2 + 1, dtype=complex)
    padded[:len(spectrum)] = spectrum
    output = np.fft.irfft(padded, fine) * 4
    return np.arange(fine) * STEP / 4, output


def peak(time, volts):
    grid = np.arange(0, time[-1], STEP / 4)
    fine = np.interp(grid, time, volts)
    index = int(np.argmax(fine))
    return grid[index], fine[index]


def compare(transient, predicted):
    tran_time, tran_peak = peak(*transient)
    pred_time, pred_peak = peak(*predicted)
    amplitude_error = (tran_peak - pred_peak) / pred_peak
    time_error = tran_time - pred_time
    ok = abs(amplitude_error) <= AMPLITUDE_TOLERANCE and abs(time_error) <= TIME_TOLERANCE
    return ok, tran_peak, tran_time, amplitude_error, time_error


def largest_difference(transient, predicted):
    time, volts = transient
    return np.max(np.abs(volts - np.interp(time, *predicted))) / np.max(predicted[1])


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def record(self, name, ok, detail):
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}", flush=True)
        if ok:
            self.passed += 1
        else:
            self.failed += 1


def simulate(folder, channel):
    print(f"running ngspice ac and tran on {channel}", flush=True)
    run_ngspice(folder, f"{channel}_ac", deck(channel, "ac"))
    ac_table = read_table(Path(folder) / "ac.dat", ["frequency", "hr", "hi"], FREQ_POINTS)
    run_ngspice(folder, f"{channel}_tran", deck(channel, "tran"))
    tran_table = read_table(Path(folder) / "tran.dat", ["time", "vod"], int(WINDOW / STEP))
    return (tran_table[:, 0], tran_table[:, 1]), predicted_pulse(ac_table)


def expect_check_error(tally, name, action):
    try:
        action()
    except CheckError as error:
        tally.record(name, True, f"rejected ({error})")
        return
    tally.record(name, False, "accepted")


def main():
    tally = Tally()
    results = {}

    # Compare transient and AC for each channel
    for channel in ("channel_long", "channel_short"):
        with tempfile.TemporaryDirectory(prefix=f"{channel}_") as folder:
            try:
                transient, predicted = simulate(folder, channel)
            except CheckError as error:
                tally.record(f"{channel} pulse", False, str(error))
                continue
        ok, volts, when, amplitude_error, time_error = compare(transient, predicted)
        results[channel] = (transient, predicted)
        tally.record(f"{channel} pulse", ok,
                     f"peak {volts * 1e3:.1f} mV at {when * 1e9:.3f} ns, amplitude error {amplitude_error * 100:+.2f} %,"
                     f" time error {time_error * 1e12:+.1f} ps, largest difference over the window"
                     f" {largest_difference(transient, predicted) * 100:.2f} % of the peak")

    # Confirm a doubled or shifted response is caught
    if "channel_long" in results:
        transient, (time, volts) = results["channel_long"]
        for label, altered in (("doubled S21", (time, 2 * volts)),
                               ("halved S21", (time, 0.5 * volts)),
                               ("S21 late by 50 ps", (time + 50e-12, volts))):
            ok = compare(transient, altered)[0]
            tally.record(f"catch {label}", not ok, "flagged" if not ok else "not flagged")
    else:
        tally.record("catch altered S21", False, "no long-channel result to alter")

    # Reject missing or garbled ngspice output
    with tempfile.TemporaryDirectory(prefix="garbled_") as folder:
        folder = Path(folder)
        good_rows = "\n".join(f"{k * 2e-12:.6e} 0.0" for k in range(100))
        cases = {
            "missing file": None,
            "wrong header": "time value\n" + good_rows,
            "non-numeric": "time vod\n" + good_rows + "\n2.1e-10 abc",
            "short row": "time vod\n" + good_rows + "\n2.1e-10",
            "nan value": "time vod\n" + good_rows + "\n2.1e-10 nan",
            "truncated": "time vod\n" + "\n".join(good_rows.splitlines()[:10]),
            "empty": "",
        }
        for label, text in cases.items():
            path = folder / f"{label.replace(' ', '_')}.dat"
            if text is not None:
                path.write_text(text)
            expect_check_error(tally, f"reject {label}", lambda p=path: read_table(p, ["time", "vod"], 50))

        bad_grid = np.column_stack([np.linspace(1e6, 1e9, FREQ_POINTS), np.ones(FREQ_POINTS), np.zeros(FREQ_POINTS)])
        expect_check_error(tally, "reject off-grid AC sweep", lambda: predicted_pulse(bad_grid))

        broken = deck("channel_long", "tran").replace("channel_long\nRloadp", "channel_none\nRloadp")
        expect_check_error(tally, "reject failed ngspice run", lambda: run_ngspice(folder, "broken", broken))

    print(f"{tally.passed} passed, {tally.failed} failed")
    return 1 if tally.failed else 0


if __name__ == "__main__":
    sys.exit(main())

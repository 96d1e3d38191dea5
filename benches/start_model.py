# Start model bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from characterise import Characterisation
from lane_decks import BenchError, Workspace, cpu_seconds, figure

CHANNEL = "long"


def log(message):
    print(f"start_model: {message}", file=sys.stderr, flush=True)


def read_params(path):
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    return lines


# DCO point of the characterisation's start path, which the file gives as its first dco record
def start_point(lines, path):
    for line in lines:
        words = line.split()
        if words[:1] == ["dco"]:
            if len(words) != 4:
                raise BenchError(f"{path}: dco record '{line}' is not BAND CODE HZ")
            band, code, frequency = int(words[1]), int(words[2]), float(words[3])
            if not (0 <= band <= 15 and 0 <= code <= 1023 and frequency > 0):
                raise BenchError(f"{path}: dco record '{line}' is out of range")
            return band, code, frequency
    raise BenchError(f"{path}: no dco record")


def start_model():
    space = Workspace("start_model")
    params = os.path.join(space.root, "model", "params", f"{space.corner}.txt")
    lines = read_params(params)
    log(f"{space.corner} corner, {space.vdd:g} V, work in {space.workdir}")
    log(f"parameter file {os.path.relpath(params, space.root)}: {lines[0]}")

    # train the logic on the committed file
    charac = Characterisation(space, CHANNEL, mismatch=True)
    codes = charac.train(params)
    sd_code, ctle_code = int(codes["sd_code"]), int(codes["ctle_code"])
    log(f"trained start-delay code {sd_code} at ctle code {ctle_code}")
    figure("sd_code", sd_code)
    figure("ctle_code", ctle_code)

    # model latency and the pulse timing that places the wake edge
    model_values = space.measure("start-model", "--params", params, "--channel", CHANNEL, "--ctle-code", ctle_code,
                                 "--sd-code", sd_code)
    charac.chosen[CHANNEL] = {"code": ctle_code,
                              "pulse": {name: model_values[name] for name in ("pulse_t0_s", "pulse_peak_s")}}

    # start path on transistors at the trained code only
    band, dco_code, _ = start_point(lines, params)
    run = charac.start_path(band, dco_code, sd_codes=(sd_code,), long_first=False)
    transistors = run["latencies"][sd_code]["start_latency_s"]

    # model less transistors
    result = space.measure("start-model", "--params", params, "--channel", CHANNEL, "--ctle-code", ctle_code,
                           "--sd-code", sd_code, "--transistors", f"{transistors:.9g}")
    log(f"start latency at code {sd_code}: transistors {result['transistor_start_latency_s'] * 1e12:.1f} ps, "
        f"model {result['model_start_latency_s'] * 1e12:.1f} ps")
    figure("transistor_start_latency_ps", f"{result['transistor_start_latency_s'] * 1e12:.2f}")
    figure("model_start_latency_ps", f"{result['model_start_latency_s'] * 1e12:.2f}")
    figure("model_start_error_ps", f"{result['model_start_error_ps']:.2f}")
    figure("cpu_s", f"{cpu_seconds():.1f}")


def main():
    try:
        start_model()
    except (BenchError, OSError, ValueError, KeyError, IndexError) as error:
        log(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

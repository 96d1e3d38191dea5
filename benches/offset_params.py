# Offset records of the model parameter file

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane_decks as decks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "benches/offset_record.txt")
TRIM_DECK = os.path.join(ROOT, "benches/slicer_trim.sp")
RECORDED_CODES = [0, 12, 15]


class OffsetError(Exception):
    pass


def log(message):
    print(f"offset_params: {message}", file=sys.stderr, flush=True)


def tool_path():
    path = os.environ.get("RUDI_MEASURE") or os.path.join(ROOT, "build/bin/rudi_measure")
    if not os.access(path, os.X_OK):
        raise OffsetError(f"{path} is missing; build it with make first")
    return path


def measure(workdir, *arguments):
    result = subprocess.run([tool_path()] + [str(item) for item in arguments], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise OffsetError(f"rudi_measure {arguments[0]} failed: {result.stderr.strip()}")
    return decks.read_figures(result.stdout)


def recorded_values(corner, figure, record=RECORD):
    with open(record) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [corner, figure]:
                if len(words) < 4:
                    raise OffsetError(f"{record}: {corner} {figure} holds fewer than two samples")
                return words[2:]
    raise OffsetError(f"{record} has no line for {corner} {figure}")


def recorded_sigma(corner, figure, workdir, record=RECORD):
    """Sample sigma in volts of one recorded figure, from rudi_measure stats."""
    path = os.path.join(workdir, f"offset_{corner}_{figure}.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(recorded_values(corner, figure, record)) + "\n")
    return measure(workdir, "stats", "--values", path)["sigma"] * 1e-3


def recorded_sigmas(corner, workdir, ctle_code=12, record=RECORD):
    """slicer_offset_sigma and ctle_offset_sigma from the recorded 12-sample runs.

    A CTLE code that was not recorded takes the next lower recorded one, whose larger DC gain gives the
    larger first-stage offset.
    """
    if not 0 <= ctle_code <= 15:
        raise OffsetError(f"CTLE code {ctle_code} is not in 0..15")
    code = max(recorded for recorded in RECORDED_CODES if recorded <= ctle_code)
    return {"slicer_offset_sigma": recorded_sigma(corner, "slicer_raw_centre_mv", workdir, record),
            "ctle_offset_sigma": recorded_sigma(corner, f"ctle_first_stage_code{code}_mv", workdir, record)}


def trim_step_and_range(header, netlist, workdir):
    """slicer_trim_step and slicer_trim_range from one nominal run of benches/slicer_trim.sp."""
    with open(TRIM_DECK) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(workdir, "slicer_trim.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {header}", f".include {netlist}", body]))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(decks.spiceinit(ROOT))
    trim_file = os.path.join(workdir, "trim.txt")
    if os.path.exists(trim_file):
        os.remove(trim_file)

    log(f"nominal trim run in {workdir}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "slicer_trim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    trouble = re.search(r"^.*(error|timestep too small|not finished).*$", result.stdout + result.stderr,
                        re.I | re.M)
    if result.returncode != 0 or trouble or not os.path.exists(trim_file):
        detail = trouble.group(0).strip() if trouble else f"exit code {result.returncode}"
        raise OffsetError(f"slicer_trim run failed ({detail}), see slicer_trim.log")

    span = measure(workdir, "thresholds", "--wave", trim_file)
    return {"slicer_trim_step": span["trim_step_mv"] * 1e-3, "slicer_trim_range": span["trim_range_mv"] * 1e-3}


def offset_records(corner, header, netlist, workdir, ctle_code=12, record=RECORD):
    """The four offset records of the model's parameter file at one corner, in volts."""
    os.makedirs(workdir, exist_ok=True)
    records = recorded_sigmas(corner, workdir, ctle_code, record)
    records.update(trim_step_and_range(header, netlist, workdir))
    return records


def main():
    parser = argparse.ArgumentParser(description="Print the offset records of the model parameter file")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--ctle-code", type=int, default=12)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/offset_params"))
    arguments = parser.parse_args()
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise OffsetError(f"{name} is not set")
        if not arguments.corner:
            raise OffsetError("no corner given")
        records = offset_records(arguments.corner, os.path.abspath(os.environ["SIGNOFF_HEADER"]),
                                 os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
                                 os.path.abspath(arguments.workdir), arguments.ctle_code)
    except (OffsetError, OSError, KeyError, ValueError) as error:
        log(f"FAIL: {error}")
        return 1
    for name in ("slicer_offset_sigma", "slicer_trim_step", "slicer_trim_range", "ctle_offset_sigma"):
        print(f"{name} {records[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Ring timing script test

import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ring_timing as rt  # noqa: E402

FAILURES = []

DECK = """RUDI lane, long channel
.include /tmp/run/header.spice
Varm arm_in 0 pwl(0 0 5e-09 0 5.05e-09 {vdd})
.options klu method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
tran 2p 8.85e-08 0 2e-11
wrdata eye.txt v(xrx.ctlep,xrx.ctlen)
quit
.endc
.end
"""


def check(condition, message):
    print(f"{'ok  ' if condition else 'FAIL'} {message}", flush=True)
    if not condition:
        FAILURES.append(message)


def fails(call, message):
    try:
        call()
    except rt.TimingError:
        check(True, message)
        return
    check(False, message)


# clock of period 2 ns, rising at 1, 3, 5 .. ns, and a q that takes bit k 150 ps after edge k
def slicer_waves(bits, step=10e-12):
    time = np.arange(0, 2e-9 * len(bits) + 0.5e-9, step)
    clock = np.where(((time - 1e-9) % 2e-9 < 1e-9) & (time >= 1e-9), 1.8, 0.0)
    output = np.zeros_like(time)
    for k, bit in enumerate(bits):
        output[time >= 1e-9 + k * 2e-9 + 150e-12] = 1.8 * bit
    return time, clock, output


def test_deck():
    text, tstop = rt.rewrite_deck(DECK, "trap", 10e-12, None, [("q.txt", ["v(a)", "v(b)"])])
    check("method=trap reltol=1e-3" in text and "method=gear" not in text, "method replaced, tolerances kept")
    check("tran 2p 8.85e-08 0 1e-11" in text, "largest step 10 ps replaces 20 ps, the stop kept")
    check(abs(tstop - 88.5e-9) < 1e-15, "the stop read back from the deck")
    check(text.index("wrdata q.txt v(a) v(b)") < text.index("quit"), "extra write placed before quit")
    text, tstop = rt.rewrite_deck(DECK, "gear", 5e-12, 40e-9)
    check("tran 2p 4e-08 0 5e-12" in text and abs(tstop - 40e-9) < 1e-15, "shorter stop written")
    fails(lambda: rt.rewrite_deck(DECK, "trap", 10e-12, 100e-9), "a stop past the deck's own fails")
    fails(lambda: rt.rewrite_deck(DECK.replace(".options klu method=gear", ".options klu"), "trap", 1e-11),
          "a deck without a method fails")
    fails(lambda: rt.rewrite_deck(DECK.replace("tran 2p", "tran 2p 1n\ntran 2p"), "trap", 1e-11),
          "a deck with two tran lines fails")
    fails(lambda: rt.rewrite_deck(DECK.replace("tran 2p 8.85e-08 0 2e-11", "tran 2p 8.85e-08"), "trap", 1e-11),
          "a tran line without a largest step fails")
    check(abs(rt.rise_time(DECK, "arm") - 5e-9) < 1e-15, "arm rise read from its pwl")
    fails(lambda: rt.rise_time(DECK, "en_clk"), "a missing logic step fails")
    check(rt.parse_setting("trap:7") == ("trap", 7e-12) and rt.parse_setting("gear:20") == ("gear", 20e-12),
          "settings parsed in picoseconds")
    fails(lambda: rt.parse_setting("euler:10"), "an unknown method fails")
    fails(lambda: rt.parse_setting("trap:"), "a setting without a step fails")


def test_edges():
    time = np.linspace(0, 4e-9, 401)
    wave = np.sin(2 * np.pi * time / 2e-9)
    edges = rt.rising_edges(time, wave, 0.5)
    # sin = 0.5 at t/T = 1/12 on the rising side, the falling crossings at 5/12 are not edges
    expected = np.array([1 / 12, 13 / 12]) * 2e-9
    check(len(edges) == 2 and np.max(np.abs(edges - expected)) < 2e-12, "rising edges of a sine, falling ones left out")
    check(len(rt.rising_edges(time, -wave, 0.5)) == 2 and rt.rising_edges(time, -wave, 0.5)[0] > 0.4e-9,
          "the inverted sine rises at 7/12 of its period")


def test_decisions():
    bits = [1, 0, 0, 1, 1, 0]
    time, clock, output = slicer_waves(bits)
    edges, found = rt.decisions(time, clock, output, 0.9)
    check(list(found) == bits[:-1], "each decision read at the next edge, the last one without a next edge dropped")
    check(np.max(np.abs(edges - (1e-9 + 2e-9 * np.arange(5)))) < 11e-12, "decisions tied to their own edges")
    edges, found = rt.decisions(time, np.zeros_like(time), output, 0.9)
    check(len(found) == 0, "a stopped clock gives no decision")


def test_aperture():
    # input of 40 mV amplitude crossing zero every 0.5 ns, decided 24 ps after each edge
    time = np.linspace(0, 40e-9, 40001)
    wave = 0.040 * np.sin(2 * np.pi * time / 1e-9 + 0.3)
    edges = np.arange(1e-9, 39e-9, 0.37e-9)
    bits = (np.interp(edges + 24e-12, time, wave) > 0).astype(int)
    delay, wrong, largest, small = rt.aperture_fit(time, wave, [(edges, bits)])
    check(abs(delay - 24e-12) < 1.5e-12 and wrong == 0, "aperture delay of 24 ps found, every decision with its input")
    values = np.abs(np.interp(edges + 24e-12, time, wave))
    check(small == int(np.count_nonzero(values < 0.010)) and small > 0, "decisions on inputs below 10 mV counted")

    # Flip a strong 1 into a 0 and a weaker 0 into a 1, so the larger of the two is reported.
    flipped = bits.copy()
    strong = int(np.argmax(np.where(bits == 1, values, 0)))
    weak = int(np.argmin(np.where((bits == 0) & (values > 0.015), values, 1)))
    flipped[strong], flipped[weak] = 0, 1
    for order in ([(edges, flipped)], [(edges[:strong + 1], flipped[:strong + 1]),
                                       (edges[strong + 1:], flipped[strong + 1:])]):
        delay, wrong, largest, _ = rt.aperture_fit(time, wave, order)
        check(wrong == 2 and abs(largest - values[strong]) < 1e-4,
              f"two decisions against the input, the larger input {values[strong] * 1e3:.1f} mV reported")
    delay, wrong, largest, _ = rt.aperture_fit(time, wave, [(edges, 1 - bits)])
    check(wrong > len(bits) // 2, "inverted decisions stay against the input at every delay")
    fails(lambda: rt.aperture_fit(time, wave, [(np.array([39.99e-9]), np.array([1]))]),
          "an edge beyond the input wave fails")


def test_differences():
    check(rt.count_differences([1, 0, 1, 1], [1, 1, 1, 1]) == (1, 4, 0), "one differing decision counted")
    check(rt.count_differences([1, 0, 1], [1, 1, 1, 0, 0]) == (1, 3, -2), "shorter first list")
    check(rt.count_differences([1, 1, 1, 0, 0], [1, 0, 1]) == (1, 3, 2), "shorter second list")


def test_files(folder):
    path = os.path.join(folder, "wave.txt")
    with open(path, "w") as handle:
        handle.write("0 1 0 2\n1e-12 1.5 1e-12 2.5\n2e-12 1 2e-12 3\n")
    time, values = rt.read_wave(path, 2)
    check(values.shape == (3, 2) and values[2, 1] == 3, "two vectors read from their columns")
    fails(lambda: rt.read_wave(path, 1), "a wave with the wrong vector count fails")
    fails(lambda: rt.read_wave(os.path.join(folder, "none.txt"), 1), "a missing wave fails")
    with open(path, "w") as handle:
        handle.write("0 1\n1e-12 nan\n2e-12 1\n")
    fails(lambda: rt.read_wave(path, 1), "a wave holding nan fails")
    with open(path, "w") as handle:
        handle.write("0 1\n2e-12 1\n1e-12 1\n")
    fails(lambda: rt.read_wave(path, 1), "a wave whose time goes back fails")
    with open(path, "w") as handle:
        handle.write("0 1\n1e-12 x\n")
    fails(lambda: rt.read_wave(path, 1), "a garbled wave fails")

    bits = os.path.join(folder, "bits.txt")
    with open(bits, "w") as handle:
        handle.write("0110\n01\n")
    check(list(rt.read_bits(bits)) == [0, 1, 1, 0, 0, 1], "bit file read across lines")
    with open(bits, "w") as handle:
        handle.write("01201\n")
    fails(lambda: rt.read_bits(bits), "a bit file with another character fails")
    fails(lambda: rt.read_bits(os.path.join(folder, "none.txt")), "a missing bit file fails")

    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("* tt\n.param vdd=1.8\n")
    check(rt.header_vdd(f".include {header}\n") == 1.8, "supply read from the included header")
    fails(lambda: rt.header_vdd(".include /nokit/models.spice\n"), "a deck without a header fails")


def main():
    test_deck()
    test_edges()
    test_decisions()
    test_aperture()
    test_differences()
    with tempfile.TemporaryDirectory() as folder:
        test_files(folder)
    if FAILURES:
        print(f"ring_timing_test: {len(FAILURES)} failed", flush=True)
        return 1
    print("ring_timing_test: all passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

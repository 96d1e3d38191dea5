# Lane offset calibration bench

import os
import re
import sys

import lane_decks as decks
from lane_decks import BenchError, Workspace, figure, log

CODES = [0, 15]
SLICERS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]
PER_STEP = 4
CYCLE_LIMIT = 160
PERIOD = 2e-9
IDLE_LOW, IDLE_HIGH = 0.7, 1.7


def control_script(supply_name):
    """Trim search of all eight slicers at once, paused in every precharge phase.

    Each slicer's state is one element of a vector, so the search of every slicer follows the same lines.
    """
    lines = [
        ".control",
        "option method=gear reltol=3e-4",
        f"save v(ctlep) v(ctlen) v({supply_name})",
    ] + [
        f"save v(ck_{name}) v(q{name}) v(phase{name}) " + " ".join(f"v(trim_{name}_{bit})" for bit in range(5, -1, -1))
        for name in SLICERS
    ] + [
        "",
        "* cal level with the transmitter idle at a steady 0 and with a balanced transmitter",
        "op",
        "let level = (v(ctlep) - v(ctlen)) * 1e3",
        'set idle = "$&level"',
        "alter vtxp dc = 1.2",
        "alter vtxn dc = 1.2",
        "op",
        "let level = (v(ctlep) - v(ctlen)) * 1e3",
        'set balanced = "$&level"',
        "alter vtxp dc = %g" % IDLE_LOW,
        "alter vtxn dc = %g" % IDLE_HIGH,
        "let residual = abs($idle - $balanced)",
        'echo "lane_offset: cal_level_mv = $idle"',
        'echo "lane_offset: balanced_level_mv = $balanced"',
        'echo "lane_offset: residual_mv = $&residual"',
        "",
        "* state of the eight searches, kept in the constant plot that every later plot sees",
        "setplot const",
        "let slot = vector(8)",
        "let trim = 0 * slot",
        "let done = 0 * slot",
        "let counted = 0 * slot - 1",
        "let ones = 0 * slot",
        "let first_sign = 0 * slot",
        "let direction = 0 * slot",
        "let cycle = 0",
        f"let period = {PERIOD:g}",
        "let pause = 2.1n",
        "stop when time = 2.1n",
        "tran 5p 1u 0 50p",
        "",
        f"while (mean(done) lt 1) and (cycle lt {CYCLE_LIMIT})",
        "  let cycle = cycle + 1",
        "  let last = length(time) - 1",
        f"  let half = 0.5 * v({supply_name})[last]",
        "  let decision = 0 * slot",
    ]
    for index, name in enumerate(SLICERS):
        lines.append(f"  let decision = decision + (slot eq {index}) * (v(q{name})[last] gt half)")
    lines += [
        "",
        "  * count the decisions of each running search, then step or stop",
        "  let active = 1 - done",
        "  let ones = ones + active * (counted ge 0) * decision",
        "  let counted = counted + active",
        f"  let full = active * (counted eq {PER_STEP})",
        f"  let sign = (2 * ones gt {PER_STEP}) - (2 * ones lt {PER_STEP})",
        "  let at_zero = full * (trim eq 0)",
        "  let first_sign = first_sign + at_zero * (sign - first_sign)",
        "  let direction = direction - at_zero * (sign + direction)",
        "  let changed = (sign ne first_sign) + (sign eq first_sign) * (abs(trim) ge 31)",
        "  let stop = at_zero * (sign eq 0) + full * (trim ne 0) * changed",
        "  let next_trim = trim + (full - stop) * direction",
        "  let done = done + stop",
        "  let counted = counted * (1 - full)",
        "  let ones = ones * (1 - full)",
        "",
        "  * apply the new trims and mark the finished searches",
    ]
    for index, name in enumerate(SLICERS):
        lines += [
            f"  let value = next_trim[{index}]",
            f"  if value ne trim[{index}]",
            "    let magnitude = abs(value)",
            f"    let level = (value lt 0) * 2 * half",
            f"    alter vtrim_{name}_5 dc = $&level",
        ]
        for bit, weight in ((4, 16), (3, 8), (2, 4), (1, 2)):
            lines += [
                f"    let bit = floor(magnitude / {weight})",
                f"    let magnitude = magnitude - {weight} * bit",
                "    let level = bit * 2 * half",
                f"    alter vtrim_{name}_{bit} dc = $&level",
            ]
        lines += [
            "    let level = magnitude * 2 * half",
            f"    alter vtrim_{name}_0 dc = $&level",
            "  end",
            f"  if stop[{index}] eq 1",
            f"    alter vphase{name} dc = 1",
            "  end",
        ]
    lines += [
        "  let trim = next_trim",
        "  let pause = pause + period",
        "  delete all",
        "  stop when time = $&pause",
        "  resume",
        "end",
        "",
        'echo "lane_offset: $&cycle cycles simulated"',
    ]
    for name in SLICERS:
        lines.append(f"wrdata search_{name}.txt v(ck_{name}) v(ctlep,ctlen) v(q{name}) v(phase{name}) "
                     + " ".join(f"v(trim_{name}_{bit})" for bit in range(5, -1, -1)))
    lines += ["quit", ".endc", ".end"]
    return lines


def offset_deck(setup, code):
    """Transmitter idle, long channel, termination, CTLE with cal set, and the slicer bank."""
    deck = decks.Deck(f"RUDI lane offset calibration, CTLE code {code}", setup)
    deck.add(f".include {setup['channel']}", "",
             "* transmitter idle at a steady 0",
             f"Vtxp txsp 0 dc {IDLE_LOW:g}",
             f"Vtxn txsn 0 dc {IDLE_HIGH:g}",
             "Rtxp txsp txp 50 $ transmitter source",
             "Rtxn txsn txn 50 $ transmitter source",
             "Xchannel txp txn rxp rxn 0 channel_long",
             "",
             "* termination, bias and CTLE with cal set",
             "Vdd_a vdd_a 0 {vdd}",
             "Xterm rxp rxn vcm 0 rx_term",
             "Xbias vdd_a 0 tie_hi ib_ctle ib_det ib_dac bias",
             "Xdac_diode ib_dac ib_dac vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26 $ the DAC's diode input at band 8",
             decks.wrap(["Xctle vdd_a 0 rxp rxn ctlep ctlen tie_hi tie_hi"] + decks.tie(decks.code_bits(code, 4))
                        + ["ib_ctle ctle"]),
             "Xdet vdd_a 0 ctlep ctlen tie_lo tie_lo fire ib_det wakedet",
             "Ccw_ctlep ctlep 0 22.5f $ 150 um, CTLE to slicer bank and wakedet",
             "Ccw_ctlen ctlen 0 22.5f $ 150 um, CTLE to slicer bank and wakedet",
             "")

    # One 500 MHz clock for all eight slicers, so a pause can fall in every slicer's precharge phase
    deck.add("* slicer clocks through kit clock buffers",
             f"Vclk ck 0 pulse(0 {{vdd}} 1n 50p 50p 950p {PERIOD:g})")
    for name in SLICERS:
        deck.add(f"Xck_{name} ck 0 0 vlogic vlogic ck_{name} sky130_fd_sc_hd__clkbuf_4")
    deck.add("", "* trims through kit buffers, and the search markers")
    for name in SLICERS:
        for bit in range(5, -1, -1):
            deck.add(f"Vtrim_{name}_{bit} trim_{name}_{bit}_in 0 dc 0",
                     f"Xtrim_{name}_{bit} trim_{name}_{bit}_in 0 0 vlogic vlogic trim_{name}_{bit}"
                     " sky130_fd_sc_hd__buf_2")
        deck.add(f"Vphase{name} phase{name} 0 dc 0", f"Rphase{name} phase{name} 0 1meg")
    deck.add("")

    trims = [f"trim_{name}_{bit}" for name in SLICERS for bit in range(5, -1, -1)]
    clocks = [f"ck_{name}" for name in ["d3", "d2", "d1", "d0", "e3", "e2", "e1", "e0"]]
    outputs = [f"q{name}" for name in ["d3", "d2", "d1", "d0", "e3", "e2", "e1", "e0"]]
    deck.add("* slicers and the retimers that load them, retimer clocks held low",
             decks.wrap(["Xbank vdd_a 0 ctlep ctlen"] + clocks + trims + outputs + ["slicer_bank"]),
             decks.wrap(["Xretd vdd_a 0 qd3 qd2 qd1 qd0 tie_lo tie_lo tie_lo"] + decks.bus("dat", 7) + ["retimer"]),
             decks.wrap(["Xrete vdd_a 0 qe3 qe2 qe1 qe0 tie_lo tie_lo tie_lo"] + decks.bus("edg", 7) + ["retimer"]),
             "")
    deck.add(*control_script("vdd_a"))
    return deck


def run_code(lane, code):
    name = f"lane_offset_code{code}"
    outputs = [f"search_{slicer}.txt" for slicer in SLICERS]
    lane.simulate(offset_deck(lane.setup, code), name, outputs)

    # relay the deck's cal levels
    with open(os.path.join(lane.workdir, f"{name}.log")) as handle:
        text = handle.read()
    for key in ("cal_level_mv", "balanced_level_mv", "residual_mv"):
        match = re.search(rf"^lane_offset: {key} = (\S+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"{name}: the deck printed no {key}")
        value = float(match.group(1))
        figure(f"{key.replace('_mv', '')}_code{code}_mv", f"{abs(value):.6g}")
        log(f"code {code}: {key} {value:+.6g}")

    # replay each slicer's search
    for slicer in SLICERS:
        result = lane.measure("offset", "--search-only", "--wave", f"search_{slicer}.txt",
                              "--per-step", PER_STEP)
        log(f"code {code}: slicer {slicer} trim {result['trim_code']:+.0f} in {result['search_steps']:.0f} steps,"
            f" input {result['search_input_mv']:+.3f} mV")
        figure(f"trim_{slicer}_code{code}", int(result["trim_code"]))
        figure(f"out_of_range_{slicer}_code{code}", int(result["trim_out_of_range"]))


def main():
    try:
        lane = Workspace("lane_offset")
        log(f"{lane.corner} corner, {lane.vdd:g} V, work in {lane.workdir}")
        for code in CODES:
            run_code(lane, code)
    except (BenchError, OSError, ValueError, KeyError) as error:
        log(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Lane deck writer

import os

UI = 500e-12
LEAF_BLOCKS = ["rx_term", "bias", "ctle", "wakedet", "start_delay",
               "dco_dac", "dco_ring", "clkbuf", "slicer", "retimer"]
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = ["bias", "ctle", "det", "dco", "clk", "slc", "ret"]
CHANNELS = {"long": "channel_long", "short": "channel_short"}


def bus(name, high, low=0):
    return [f"{name}{k}" for k in range(high, low - 1, -1)]


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def tie(bits):
    return ["tie_hi" if bit else "tie_lo" for bit in bits]


def trim_bits(trim):
    sign = 1 if trim < 0 else 0
    return [sign] + code_bits(abs(trim), 5)


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


class Deck:
    """Text of one ngspice deck, with the shared includes and logic drivers."""

    def __init__(self, title, setup):
        self.setup = setup
        self.lines = [title]
        self.lines.append(f".include {setup['header']}")
        self.lines.append(f".include {setup['stdcells']}")
        self.lines.append(f".include {setup['netlist']}")
        for path in setup["hierarchy"]:
            self.lines.append(f".include {path}")
        self.lines.append("")
        self.lines.append("* logic supply and tie cells")
        self.lines.append("Vlogic vlogic 0 {vdd}")
        self.lines.append("Xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1")
        self.lines.append("")

    def add(self, *lines):
        self.lines.extend(lines)

    def logic_step(self, net, rise_time):
        """Drive net from a standard cell: low (None), high from the start (0) or rising later."""
        if rise_time is None:
            self.add(f"X{net} tie_lo 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")
            return
        if rise_time == 0:
            self.add(f"X{net} tie_hi 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")
            return
        self.add(f"V{net} {net}_in 0 pwl(0 0 {rise_time:.4g} 0 {rise_time + 50e-12:.4g} {{vdd}})",
                 f"X{net} {net}_in 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")

    def control(self, tstop, maxstep, writes, extra=(), options="reltol=1e-3", first=()):
        self.add("",
                 f".options klu method=gear {options} abstol=1e-10 vntol=1e-5",
                 ".control",
                 *first,
                 f"tran 2p {tstop:.6g} 0 {maxstep:.3g}")
        for name, vectors in writes:
            self.add(wrap([f"wrdata {name}"] + vectors))
        self.add(*extra)
        self.add("quit", ".endc", ".end")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def lane_deck(setup, channel, codes, tstop, writes, timing):
    """The transmitter, a channel and the whole analog top."""
    deck = Deck(f"RUDI lane, {channel} channel", setup)
    deck.add(f".include {setup['tx']}",
             f".include {setup['channel']}",
             "")

    deck.add("* transmitter and channel",
             "Xtx txp txn 0 tx",
             f"Xchannel txp txn rxp rxn 0 {CHANNELS[channel]}",
             "")

    deck.add("* block supplies")
    for name in SUPPLIES:
        deck.add(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
    deck.add("")

    deck.add("* sequenced controls")
    enables = timing.get("enables", 0)
    deck.logic_step("en_bias", enables)
    deck.logic_step("en_ctle", enables)
    deck.logic_step("en_clk", timing["en_clk"])
    deck.logic_step("arm", timing["arm"])
    deck.add("")
    if enables:
        # With every enable low the slicer inputs are equal, and the operating point would leave each
        # latch balanced where a real one resolves on its mismatch, so each latch starts resolved.
        deck.add("* slicer latches resolved for the operating point")
        for name in ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"):
            deck.add(f".ic v(xrx.xslc.x{name}.outp)={timing['vdd']:g} v(xrx.xslc.x{name}.outn)=0")
        deck.add("")

    # The ring's stop latch has a second operating point, released, with iout on and in SLEEP alike, from
    # which the ring runs a cycle or two at en_clk until the stop window sets it. Every burst ends with the
    # latch set, so it is clamped set for the operating point. A .nodeset was not enough at tt with
    # start-delay code 81.
    deck.add("* ring held for the operating point",
             ".ic v(xrx.xring.hold)={vdd} v(xrx.xring.ylatch)=0", "")

    trims = []
    for trim in codes.get("trims") or [codes["trim"]] * 8:
        trims += tie(trim_bits(trim))
    ports = (["rxp", "rxn", "0"] + [f"vdd_{name}" for name in SUPPLIES]
             + ["en_bias", "en_ctle", "en_clk", "arm", "tie_lo", "tie_lo"]
             + tie(code_bits(codes["ctle_code"], 4))
             + tie(code_bits(codes["dco_band"], 4))
             + tie(code_bits(codes["dco_code"], 10))
             + tie(code_bits(codes["sd_code"], 7))
             + trims + bus("dat", 7) + bus("edg", 7) + ["clk_div", "fire"])
    deck.add("* receiver", wrap(["Xrx"] + ports + ["rudi_rx"]), "")

    deck.add("* logic inputs on the outputs")
    for net in bus("dat", 7) + bus("edg", 7) + ["clk_div", "fire"]:
        deck.add(f"Cload_{net} {net} 0 2.5f $ one standard-cell input")

    power = " + ".join(f"v(vdd_{name})*i(vdd_{name})" for name in SUPPLIES)
    deck.control(tstop, 20e-12, writes, extra=[f"let supply_power = -({power})",
                                               "wrdata power.txt supply_power"])
    return deck


def ctle_deck(setup, channel, codes, points, step):
    """One channel, termination and CTLE per code, each with its own load, for an AC sweep.

    Each source is 1 V open-circuit differential at the transmitter's common mode, behind 50 ohm a side.
    """
    deck = Deck(f"RUDI CTLE code search, {channel} channel", setup)
    deck.add(f".include {setup['channel']}",
             "",
             "Vdd_a vdd_a 0 {vdd}",
             "")
    responses = []
    for index, code in enumerate(codes):
        deck.add(f"* code {code}",
                 f"Vsrcp{index} srcp{index} 0 dc 1.2 ac 0.5",
                 f"Vsrcn{index} srcn{index} 0 dc 1.2 ac 0.5 180",
                 f"Rsrcp{index} srcp{index} txp{index} 50 $ transmitter source",
                 f"Rsrcn{index} srcn{index} txn{index} 50 $ transmitter source",
                 f"Xchannel{index} txp{index} txn{index} rxp{index} rxn{index} 0 {CHANNELS[channel]}",
                 f"Xterm{index} rxp{index} rxn{index} vcm{index} 0 rx_term",
                 f"Xbias{index} vdd_a 0 tie_hi ib_ctle{index} ib_det{index} ib_dac{index} bias",
                 wrap([f"Xctle{index} vdd_a 0 rxp{index} rxn{index} outp{index} outn{index} tie_hi tie_lo"]
                      + tie(code_bits(code, 4)) + [f"ib_ctle{index} ctle"]),
                 f"Xdet{index} vdd_a 0 outp{index} outn{index} tie_lo tie_lo fire{index} ib_det{index} wakedet",
                 wrap([f"Xslc{index} vdd_a 0 outp{index} outn{index}"] + ["tie_lo"] * 56
                      + [f"q{index}_{k}" for k in range(8)] + ["slicer_bank"]),
                 f"Rdac{index} ib_dac{index} 0 14k $ stands for the DAC's diode input",
                 f"Ccw_outp{index} outp{index} 0 22.5f $ 150 um, as in the top",
                 f"Ccw_outn{index} outn{index} 0 22.5f $ 150 um, as in the top",
                 "")
        responses += [f"real(v(outp{index},outn{index}))", f"imag(v(outp{index},outn{index}))"]
    deck.add(".control",
             f"ac lin {points + 1} 0 {points * step:.6g}",
             wrap(["wrdata ctle_ac.txt"] + responses),
             "quit", ".endc", ".end")
    return deck


def dco_deck(setup, band, code, start_time, tstop):
    """Bias, DAC, ring and clock buffers, the clocks loaded as in the top."""
    deck = Deck(f"RUDI DCO, band {band} code {code}", setup)
    deck.add("Vdd_a vdd_a 0 {vdd}")
    deck.logic_step("start_in", start_time)
    deck.add("",
             "Xbias vdd_a 0 tie_hi ib_ctle ib_det ib_dac bias",
             "Rctle ib_ctle 0 14k $ stands for the CTLE's diode input",
             "Rdet ib_det 0 14k $ stands for the wakedet diode input",
             wrap(["Xdac vdd_a 0 tie_hi"] + tie(code_bits(band, 4)) + tie(code_bits(code, 10))
                  + ["ib_dac iout dco_dac"]),
             "Xring vdd_a 0 iout start_in p7 p6 p5 p4 p3 p2 p1 p0 dco_ring",
             wrap(["Xclk vdd_a 0 p7 p6 p5 p4 p3 p2 p1 p0 tie_hi"]
                  + [f"ck_d{k}" for k in (3, 2, 1, 0)] + [f"ck_e{k}" for k in (3, 2, 1, 0)]
                  + ["ck_ret1 ck_ret0 clk_div clkbuf"]),
             "")
    clock_loads(deck)
    deck.control(tstop, 10e-12, [("dco.txt", ["v(ck_d0)"])])
    return deck


def clock_loads(deck):
    deck.add("* clock loads, one slicer clock pin or two retimers and the top's wires")
    for k in range(4):
        deck.add(f"Cload_d{k} ck_d{k} 0 28f $ slicer clock pin and 120 um",
                 f"Cload_e{k} ck_e{k} 0 28f $ slicer clock pin and 120 um")
    for net in ("ck_ret1", "ck_ret0", "clk_div"):
        deck.add(f"Cload_{net} {net} 0 110f $ two retimers and 200 um")


def slicer_deck(setup, trims, ramp, tstop, period=2e-9):
    """Slicers on one slow differential ramp at the CTLE's common mode."""
    deck = Deck("RUDI slicer offset and trim step", setup)
    deck.add("Vdd_a vdd_a 0 {vdd}",
             f"Vclk clk_in 0 pulse(0 {{vdd}} {period/2:.4g} 50p 50p {period/2 - 50e-12:.4g} {period:.4g})",
             "Xclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__clkbuf_4",
             f"Vdiffp srcp 0 pwl(0 {1.45 - ramp/4:.6g} {tstop:.6g} {1.45 + ramp/4:.6g})",
             f"Vdiffn srcn 0 pwl(0 {1.45 + ramp/4:.6g} {tstop:.6g} {1.45 - ramp/4:.6g})",
             "Rsrcp srcp inp 500 $ about the CTLE output resistance",
             "Rsrcn srcn inn 500",
             "")
    writes = []
    for index, trim in enumerate(trims):
        deck.add(f"* trim {trim}",
                 wrap([f"Xslicer{index} vdd_a 0 inp inn clk q{index} qb{index}"] + tie(trim_bits(trim))
                      + ["slicer"]),
                 f"Ccw_q{index} q{index} 0 12f $ 80 um, as in the top",
                 "")
        writes.append((f"slicer{index}.txt", [f"v(q{index})"]))
    deck.add("* one retimer loads both outputs, its clocks held low",
             "Xret vdd_a 0 tie_lo tie_lo q1 q0 tie_lo tie_lo tie_lo " + " ".join(f"r{k}" for k in range(8))
             + " retimer")
    writes.append(("slicer_clk.txt", ["v(clk)"]))
    deck.control(tstop, 20e-12, writes)
    return deck


def spiceinit(root):
    lines = ["set num_threads=1",
             "set ng_nomodcheck",
             "set norefvalue",
             "set numdgt=10",
             "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{root}' )"]
    return "\n".join(lines) + "\n"


def stdcell_path():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
